* lombal ac: gain in both ranges over 0.4 to 2.5 GHz
.include common.spice

vsrc src 0 dc 0 ac 1
xsource src rfin 0 lombal_source cblock=1u

.control
set wr_singlescale
set wr_vecnames

* HIGH RANGE
op
if v(xlna.xref.nr) < 0.03
  echo "error: the bias reference is off at the operating point"
  quit 1
end
* Operating point in the high range, one "dc NODE VOLTS" line a node, which the datasheet reads
foreach node xlna.vb_cg xlna.vb_cs xlna.vb_casc xlna.vb_sf xlna.vb_sink rf_in xlna.out_cg xlna.out_cs out_p out_n
  let level = v({$node})
  echo "dc $node $&level"
end

* Mixer switches conducting on each output, counted from the operating point.
let switches_on_p = 0
foreach device xmip1 xmin1 xmqp1 xmqn1
  let overdrive = @n.xlna.xmixer.{$device}.nsg13_lv_nmos[vgs] - @n.xlna.xmixer.{$device}.nsg13_lv_nmos[vth]
  if overdrive > 0.2
    let switches_on_p = switches_on_p + 1
  end
end
let switches_on_n = 0
foreach device xmip2 xmin2 xmqp2 xmqn2
  let overdrive = @n.xlna.xmixer.{$device}.nsg13_lv_nmos[vgs] - @n.xlna.xmixer.{$device}.nsg13_lv_nmos[vth]
  if overdrive > 0.2
    let switches_on_n = switches_on_n + 1
  end
end
let switches_on_min = switches_on_p
if switches_on_n < switches_on_p
  let switches_on_min = switches_on_n
end
echo "switches_on_min = $&switches_on_min"

* Held-on switch and follower output resistances, which set the baseband pole, for the datasheet
let ron_switch = 1 / @n.xlna.xmixer.xmip1.nsg13_lv_nmos[gds]
let rout_follower = 1 / (@n.xlna.xsf.xmsfp.nsg13_lv_nmos[gm] + @n.xlna.xsf.xmsfp.nsg13_lv_nmos[gds])
echo "op ron_switch $&ron_switch"
echo "op rout_follower $&rout_follower"

ac dec 40 1e8 5e9
let gain_high = (v(out_p) - v(out_n)) / v(rfin)

* LOW RANGE
alter vhi dc=0
op
ac dec 40 1e8 5e9
let gain_low = (v(out_p) - v(out_n)) / v(rfin)
let gain_high = ac1.gain_high
wrdata ac.txt gain_high gain_low
.endc
.end
