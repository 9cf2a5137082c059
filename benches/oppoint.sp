* lombal oppoint: operating point of every core, follower and sink device, branch gains and CG noise share
.include common.spice

vsrc src 0 dc 0 ac 1
xsource src rfin 0 lombal_source cblock=1u

* Probe currents for the load-node admittance, off until the capacitance section.
iprobe_cg 0 xlna.out_cg dc 0 ac 0
iprobe_cs 0 xlna.out_cs dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* OPERATING POINT, HIGH RANGE
op
let reference = v(xlna.xref.nr)
echo "reference_v = $&reference"
if reference < 0.03
  echo "error: the bias reference is off at the operating point"
  quit 1
end
* Range switches, trims and inverters work as switches, so only the devices that must stay in
* saturation are listed.
let margin_min = 1
foreach device xcore.xmcg1 xcore.xmcg2 xcore.xmcg3 xcore.xmcg4 xcore.xmcs1 xcore.xmcs2 xcore.xmcs3 xcore.xmcs4 xcore.xmcs5 xcore.xmcs6 xcore.xmcs7 xcore.xmcs8 xcore.xmcs9 xcore.xmcs10 xcore.xmcs11 xcore.xmcs12 xcore.xmcs13 xcore.xmcs14 xcore.xmcs15 xcore.xmcs16 xcore.xmcasc xsf.xmsfp xsf.xmsfn xsf.xmskp xsf.xmskn
  let vds_now = @n.xlna.{$device}.nsg13_lv_nmos[vds]
  let vdsat_now = @n.xlna.{$device}.nsg13_lv_nmos[vdss]
  let margin_now = vds_now - vdsat_now
  let id_now = @n.xlna.{$device}.nsg13_lv_nmos[ids] * 1000
  let gm_now = @n.xlna.{$device}.nsg13_lv_nmos[gm] * 1000
  let gds_now = @n.xlna.{$device}.nsg13_lv_nmos[gds] * 1000
  echo "margin $device $&vds_now $&vdsat_now $&margin_now $&id_now $&gm_now $&gds_now"
  if margin_now < margin_min
    let margin_min = margin_now
  end
end
foreach device xcore.xmpr1 xcore.xmpr2
  let vds_now = @n.xlna.{$device}.nsg13_lv_pmos[vds]
  let vdsat_now = abs(@n.xlna.{$device}.nsg13_lv_pmos[vdss])
  let margin_now = vds_now - vdsat_now
  let id_now = @n.xlna.{$device}.nsg13_lv_pmos[ids] * 1000
  let gm_now = @n.xlna.{$device}.nsg13_lv_pmos[gm] * 1000
  let gds_now = @n.xlna.{$device}.nsg13_lv_pmos[gds] * 1000
  echo "margin $device $&vds_now $&vdsat_now $&margin_now $&id_now $&gm_now $&gds_now"
  if margin_now < margin_min
    let margin_min = margin_now
  end
end
echo "margin_min_v = $&margin_min"
let cg_gm = 0
foreach device xmcg1 xmcg2 xmcg3 xmcg4
  let cg_gm = cg_gm + @n.xlna.xcore.{$device}.nsg13_lv_nmos[gm] + @n.xlna.xcore.{$device}.nsg13_lv_nmos[gmb]
end
let cg_gm_ms = cg_gm * 1000
echo "cg_gm_ms = $&cg_gm_ms"
let ref_current = 4 * @n.xlna.xref.xmn2a.nsg13_lv_nmos[ids]
let ref_gm_r = @n.xlna.xref.xmn1.nsg13_lv_nmos[gm] * reference / ref_current
let cg_gm_r1 = cg_gm * v(xlna.out_cg, vdd) / (-4 * @n.xlna.xcore.xmcg1.nsg13_lv_nmos[ids])
echo "ref_gm_r = $&ref_gm_r"
echo "cg_gm_r1 = $&cg_gm_r1"
echo "nodes: vb_cg vb_cs vb_casc vb_sf vb_sink rf_in out_cg out_cs out_p out_n"
echo "nodes $&v(xlna.vb_cg) $&v(xlna.vb_cs) $&v(xlna.vb_casc) $&v(xlna.vb_sf) $&v(xlna.vb_sink) $&v(rf_in) $&v(xlna.out_cg) $&v(xlna.out_cs) $&v(out_p) $&v(out_n)"
let supply_ma = -i(vdd) * 1000
echo "supply_ma = $&supply_ma"

* BRANCH GAINS
ac lin 3 0.4e9 2.5e9
let core_cg = db(v(xlna.out_cg) / v(rfin))
let core_cs = db(v(xlna.out_cs) / v(rfin))
let core_diff = db((v(xlna.out_cg) - v(xlna.out_cs)) / v(rfin))
let total = db((v(out_p) - v(out_n)) / v(rfin))
echo "high range at 0.4, 1.45, 2.5 GHz (dB)"
print core_cg core_cs core_diff total
ac lin 1 1e9 1e9
let ratio = v(out_p) / v(out_n)
let imbalance_db = db(ratio)
let imbalance_deg = 180 - abs(phase(ratio) * 180 / pi)
echo "imbalance_1ghz_db = $&imbalance_db"
echo "imbalance_1ghz_deg = $&imbalance_deg"

* LOAD NODE CAPACITANCE AT 2.5 GHZ
* Device terms come from the operating point and the wire term from the wire-load estimate; the
* total is the node admittance that a probe current sees with the input source off.
let av_p = mag(v(out_p) / v(xlna.xsf.g_p))
let av_n = mag(v(out_n) / v(xlna.xsf.g_n))
let cg_units = 0
foreach device xmcg1 xmcg2 xmcg3 xmcg4
  let cg_units = cg_units + @n.xlna.xcore.{$device}.nsg13_lv_nmos[cgdol] + @n.xlna.xcore.{$device}.nsg13_lv_nmos[cjd] + abs(@n.xlna.xcore.{$device}.nsg13_lv_nmos[cdd])
end
let casc_drain = @n.xlna.xcore.xmcasc.nsg13_lv_nmos[cgdol] + @n.xlna.xcore.xmcasc.nsg13_lv_nmos[cjd] + abs(@n.xlna.xcore.xmcasc.nsg13_lv_nmos[cdd])
let sources = 0
foreach device xmpr1 xmpr2
  let sources = sources + @n.xlna.xcore.{$device}.nsg13_lv_pmos[cgdol] + @n.xlna.xcore.{$device}.nsg13_lv_pmos[cjd] + abs(@n.xlna.xcore.{$device}.nsg13_lv_pmos[cdd])
end
let coupling = @c.xlna.xsf.xccp.c1[capacitance]
let follower_p = @n.xlna.xsf.xmsfp.nsg13_lv_nmos[cgdol] + @n.xlna.xsf.xmsfp.nsg13_lv_nmos[cgd] + (@n.xlna.xsf.xmsfp.nsg13_lv_nmos[cgsol] + @n.xlna.xsf.xmsfp.nsg13_lv_nmos[cgs]) * (1 - av_p)
let follower_n = @n.xlna.xsf.xmsfn.nsg13_lv_nmos[cgdol] + @n.xlna.xsf.xmsfn.nsg13_lv_nmos[cgd] + (@n.xlna.xsf.xmsfn.nsg13_lv_nmos[cgsol] + @n.xlna.xsf.xmsfn.nsg13_lv_nmos[cgs]) * (1 - av_n)
let follower_p = follower_p * coupling / (follower_p + coupling)
let follower_n = follower_n * coupling / (follower_n + coupling)
let trim = @c.xlna.xcore.xct1.c1[capacitance]
let trim_off_cg = @n.xlna.xcore.xmct1.nsg13_lv_nmos[cgdol] + @n.xlna.xcore.xmct1.nsg13_lv_nmos[cjd]
let trim_off_cs = @n.xlna.xcore.xmct2.nsg13_lv_nmos[cgdol] + @n.xlna.xcore.xmct2.nsg13_lv_nmos[cjd]
let trim_cg = trim * trim_off_cg / (trim + trim_off_cg)
let trim_cs = trim * trim_off_cs / (trim + trim_off_cs)
let switch_cg = @n.xlna.xcore.xmsw1.nsg13_lv_pmos[cgdol] + @n.xlna.xcore.xmsw1.nsg13_lv_pmos[cjd]
let switch_cs = @n.xlna.xcore.xmsw2.nsg13_lv_pmos[cgdol] + @n.xlna.xcore.xmsw2.nsg13_lv_pmos[cjd]
let wire_cg = @c.xlna.cw_out_cg[capacitance]
let wire_cs = @c.xlna.cw_out_cs[capacitance]
echo "cap out_cg cg_drains $&cg_units"
echo "cap out_cg follower_through_cc $&follower_p"
echo "cap out_cg trim_off $&trim_cg"
echo "cap out_cg wire_estimate $&wire_cg"
echo "behind out_cg range_switch_on_mid_cg $&switch_cg"
echo "cap out_cs cascode_drain $&casc_drain"
echo "cap out_cs sources $&sources"
echo "cap out_cs follower_through_cc $&follower_n"
echo "cap out_cs trim_off $&trim_cs"
echo "cap out_cs wire_estimate $&wire_cs"
echo "behind out_cs range_switch_on_mid_cs $&switch_cs"
alter vsrc ac=0
alter iprobe_cg ac=1
ac lin 1 2.5e9 2.5e9
let admittance = 1 / v(xlna.out_cg)
let node_c = imag(admittance) / (2 * pi * 2.5e9)
let node_g = real(admittance)
echo "node out_cg $&node_c $&node_g"
alter iprobe_cg ac=0
alter iprobe_cs ac=1
ac lin 1 2.5e9 2.5e9
let admittance = 1 / v(xlna.out_cs)
let node_c = imag(admittance) / (2 * pi * 2.5e9)
let node_g = real(admittance)
echo "node out_cs $&node_c $&node_g"
alter iprobe_cs ac=0
alter vsrc ac=1

* CG NOISE SHARE AT 1 GHZ
noise v(out_p, out_n) vsrc lin 2 1e9 1.01e9 1
setplot previous
let cg_power = onoise_n.xlna.xcore.xmcg1.nsg13_lv_nmos^2 + onoise_n.xlna.xcore.xmcg2.nsg13_lv_nmos^2 + onoise_n.xlna.xcore.xmcg3.nsg13_lv_nmos^2 + onoise_n.xlna.xcore.xmcg4.nsg13_lv_nmos^2
let cg_share = cg_power[0] / onoise_spectrum[0]^2
echo "cg_share_1ghz = $&cg_share"

* out_p alone carries the CG noise with nothing to cancel it.
noise v(out_p) vsrc lin 2 1e9 1.01e9 1
setplot previous
let cg_power_single = onoise_n.xlna.xcore.xmcg1.nsg13_lv_nmos^2 + onoise_n.xlna.xcore.xmcg2.nsg13_lv_nmos^2 + onoise_n.xlna.xcore.xmcg3.nsg13_lv_nmos^2 + onoise_n.xlna.xcore.xmcg4.nsg13_lv_nmos^2
let cg_share_single = cg_power_single[0] / onoise_spectrum[0]^2
echo "cg_share_single_1ghz = $&cg_share_single"

* LOW RANGE
alter vhi dc=0
op
echo "low range nodes: out_cg out_cs out_p"
echo "nodes_low $&v(xlna.out_cg) $&v(xlna.out_cs) $&v(out_p)"
ac lin 3 0.4e9 2.5e9
let total_low = db((v(out_p) - v(out_n)) / v(rfin))
echo "low range at 0.4, 1.45, 2.5 GHz (dB)"
print total_low
.endc
.end
