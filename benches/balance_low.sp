* lombal balance_low: output amplitude and phase balance at 1 GHz, low range, one mismatch sample a run
.include common.spice

vsrc src 0 dc 0 ac 1
xsource src rfin 0 lombal_source cblock=1u

.control
set wr_singlescale
set wr_vecnames
* The range pin is held low through its 1 kohm, as in the ac bench's low-range half.
alter vhi dc=0
op
if v(xlna.xref.nr) < 0.03
  echo "error: the bias reference is off at the operating point"
  quit 1
end
ac lin 1 1e9 1e9
wrdata balance.txt out_p out_n
.endc
.end
