* lombal noise: noise figure in the high range, and the CG share of the output noise
.include common.spice

vsrc src 0 dc 0 ac 1
xsource src rfin 0 lombal_source cblock=1u

.control
set wr_singlescale
set wr_vecnames

* DIFFERENTIAL OUTPUT
op
if v(xlna.xref.nr) < 0.03
  echo "error: the bias reference is off at the operating point"
  quit 1
end
noise v(out_p, out_n) vsrc dec 20 1e8 5e9 1
setplot noise1
wrdata noise_high.txt inoise_spectrum
let cg_power = onoise_n.xlna.xcore.xmcg1.nsg13_lv_nmos^2 + onoise_n.xlna.xcore.xmcg2.nsg13_lv_nmos^2 + onoise_n.xlna.xcore.xmcg3.nsg13_lv_nmos^2 + onoise_n.xlna.xcore.xmcg4.nsg13_lv_nmos^2
let cg_share = cg_power / onoise_spectrum^2
* The sweep has 20 points a decade from 100 MHz, so point 20 is exactly 1 GHz.
if abs(frequency[20] - 1e9) > 1
  echo "error: noise sweep has no point at 1 GHz"
else
  let cg_share_diff = cg_share[20]
  echo "cg_share_diff_1ghz = $&cg_share_diff"
end

* SINGLE-ENDED CG OUTPUT
* out_p alone carries the CG noise with nothing to cancel it, which is what the CG gives without the CS branch.
noise v(out_p) vsrc dec 20 1e8 5e9 1
setplot noise3
let cg_power_single = onoise_n.xlna.xcore.xmcg1.nsg13_lv_nmos^2 + onoise_n.xlna.xcore.xmcg2.nsg13_lv_nmos^2 + onoise_n.xlna.xcore.xmcg3.nsg13_lv_nmos^2 + onoise_n.xlna.xcore.xmcg4.nsg13_lv_nmos^2
let cg_share_single = cg_power_single / onoise_spectrum^2
let cg_share_ratio = cg_share_single[20] / noise1.cg_share[20]
let cg_share_single_now = cg_share_single[20]
echo "cg_share_single_1ghz = $&cg_share_single_now"
echo "cg_share_ratio_1ghz = $&cg_share_ratio"
.endc
.end
