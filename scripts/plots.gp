# Run by scripts/plots.tcl, which sets data (the folder for .dat and PNG files), the band edges in GHz, the worst
# corners and the limits.

# COMMON
set terminal pngcairo size 640,400 font "sans,10" noenhanced
set logscale x
set xrange [0.1:5]
set xtics (0.1, 0.2, 0.4, 1, 2.5, 5)
set mxtics 10
set xlabel "frequency (GHz)"
set grid xtics ytics mxtics lc rgb "#dddddd"
set key box opaque samplen 2
set object 1 rectangle from band_low, graph 0 to band_high, graph 1 behind fillcolor rgb "#eaf1fb" fillstyle solid noborder
set label 1 sprintf("%g to %g GHz", band_low, band_high) at sqrt(band_low * band_high), graph 0.95 center tc rgb "#5a7bb0"

tt_high = "lc rgb '#1f5fa8' lw 2"
worst_high = "lc rgb '#1f5fa8' lw 2 dt 2"
tt_low = "lc rgb '#2e8b57' lw 2"
worst_low = "lc rgb '#2e8b57' lw 2 dt 2"
limit_line = "nohead lc rgb '#c0392b' lw 2"
extracted = "balun core from its Magic extraction, other blocks from schematic"

# GAIN
set output data."/gain.png"
set title sprintf("Differential gain at tt and %s\n%s", gain_worst, extracted)
set ylabel "gain (dB)"
set arrow 1 from band_low, gain_min to band_high, gain_min @limit_line
set label 2 sprintf("limit %g dB", gain_min) at band_high, gain_min offset 1, 0 left tc rgb "#c0392b"
set key left center
plot data."/gain_tt.dat" using 1:2 with lines @tt_high title "high, tt", \
     data."/gain_".gain_worst.".dat" using 1:2 with lines @worst_high title "high, ".gain_worst, \
     data."/gain_tt.dat" using 1:3 with lines @tt_low title "low, tt", \
     data."/gain_".gain_worst.".dat" using 1:3 with lines @worst_low title "low, ".gain_worst
unset arrow 1
unset label 2

# NOISE FIGURE
set output data."/nf.png"
set title sprintf("Noise figure, high range, at tt and %s\n%s", nf_worst, extracted)
set ylabel "NF (dB)"
set arrow 1 from band_low, nf_max to band_high, nf_max @limit_line
set label 2 sprintf("limit %g dB", nf_max) at band_low, nf_max offset 0, 0.7 left tc rgb "#c0392b"
set key top left
plot data."/nf_tt.dat" using 1:2 with lines @tt_high title "tt", \
     data."/nf_".nf_worst.".dat" using 1:2 with lines @worst_high title nf_worst
unset arrow 1
unset label 2

# INPUT MATCH
set output data."/s11.png"
set title sprintf("S11 at the pin RFIN, at tt and the worst corner of each range (high %s, low %s)\n%s", \
    s11_high_worst, s11_low_worst, extracted)
set ylabel "S11 (dB)"
set arrow 1 from band_low, s11_high_max to band_high, s11_high_max @limit_line
set arrow 2 from band_low, s11_low_max to band_high, s11_low_max @limit_line
set label 2 sprintf("limit %g dB", s11_high_max) at band_low, s11_high_max offset 0, 0.7 left tc rgb "#c0392b"
set yrange [-30:0]
set key bottom right
plot data."/s11_tt.dat" using 1:2 with lines @tt_high title "high, tt", \
     data."/s11_".s11_high_worst.".dat" using 1:2 with lines @worst_high title "high, ".s11_high_worst, \
     data."/s11_tt.dat" using 1:3 with lines @tt_low title "low, tt", \
     data."/s11_".s11_low_worst.".dat" using 1:3 with lines @worst_low title "low, ".s11_low_worst
