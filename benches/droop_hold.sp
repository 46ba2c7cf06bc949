bandtag-sar droop_hold: shift of the held top plate while the supply steps from 1.32 to 1.08 V

* SUPPLIES AND BENCH SOURCES
* The bench sets the supply itself. It holds 1.32 V through sampling, and in the second run it
* falls to 1.08 V in 2 us after the MSB trial has started.
.csparam vref_value={vref}
vdd vdd 0 pwl(0 1.32 4u 1.32 6u 1.32)
vref_source vref_source 0 {vref}
rref vref_source vref 20
ben en 0 v = v(vdd)

* One frame as the logic drives it, as in the offset bench, with the logic's outputs on vdd:
* two cycles of sampling, the MSB trial with one latch clock, then the code held. code3 rises
* at 8.5 us, and the first run reads the top plate's step for 8 LSB from it.
vsample sample_pattern 0 pwl(0 0 0.5u 0 0.502u 1 2.5u 1 2.502u 0)
vtop_rst top_rst_pattern 0 pwl(0 0 0.5u 0 0.502u 1 2.5u 1 2.502u 0)
vlatch latch_pattern 0 pwl(0 0 3u 0 3.002u 1 3.5u 1 3.502u 0)
vcode7 code7_pattern 0 pwl(0 0 2.5u 0 2.502u 1)
vcode3 code3_pattern 0 pwl(0 0 8.5u 0 8.502u 1)
bsample sample_in 0 v = v(vdd) * v(sample_pattern)
btop_rst top_rst_in 0 v = v(vdd) * v(top_rst_pattern)
blatch latch_in 0 v = v(vdd) * v(latch_pattern)
bcode7 code7_in 0 v = v(vdd) * v(code7_pattern)
bcode3 code3_in 0 v = v(vdd) * v(code3_pattern)
vcode6 code6_in 0 0
vcode5 code5_in 0 0
vcode4 code4_in 0 0
vcode2 code2_in 0 0
vcode1 code1_in 0 0
vcode0 code0_in 0 0

* INPUT
* Two LSB above mid-scale, so that the MSB trial is decided high and the top plate is held
* near vcmh, as in the last trials of a conversion.
vlevel vin_source 0 {vref*(0.5 + 2/256)}
rin vin_source vin 1k

* CONVERTER
.include cells/sar_adc.spice
xadc vdd 0 vref vin en sample_in top_rst_in latch_in
+ code0_in code1_in code2_in code3_in code4_in code5_in code6_in code7_in dp dn sar_adc

* A 1 Tohm shunt on every node, as in the offset bench, for the operating point at ss_cold.
.option rshunt=1e12

.control
set num_threads=1
save v(vdd) v(dp) v(dn) v(xadc.vtop) v(xadc.vcmh) v(xadc.vcm)
let vcm_level = 0.45*vref_value
let failed = 0
let steady_shift = 0
let steady_supply = -1
let droop_shift = 0
let droop_supply = -1
let lsb_top = 0

* RUNS
* The first run holds the supply, and its drift over the same window is taken out of the second.
let run = 0
while run lt 2
  if run eq 1
    alter @vdd[pwl] = [ 0 1.32 4u 1.32 6u 1.08 ]
  end
  tran 10n 9.5u

  let vcm_start = -1
  let dp_read = -1
  let dn_read = -1
  let supply_end = -1
  meas tran vcm_start find v(xadc.vcm) at=0.49u
  meas tran dp_read find v(dp) at=3.9u
  meas tran dn_read find v(dn) at=3.9u
  meas tran supply_end find v(vdd) at=8u
  if abs(vcm_start - vcm_level) gt 20m
    echo "Error: Vcm at $&vcm_start V before sampling"
    let failed = 1
  end
  if (dp_read lt 0.8*supply_end) | (dn_read gt 0.2*supply_end)
    echo "Error: the MSB trial was not decided high (dp $&dp_read V, dn $&dn_read V)"
    let failed = 1
  end

  let vtop_before = -1
  let vcmh_before = -1
  let vtop_after = -1
  let vcmh_after = -1
  meas tran vtop_before find v(xadc.vtop) at=3.9u
  meas tran vcmh_before find v(xadc.vcmh) at=3.9u
  meas tran vtop_after find v(xadc.vtop) at=8u
  meas tran vcmh_after find v(xadc.vcmh) at=8u
  if run eq 0
    let steady_shift = (vtop_after - vcmh_after) - (vtop_before - vcmh_before)
    let steady_supply = supply_end
    let vtop_step = -1
    let vcmh_step = -1
    meas tran vtop_step find v(xadc.vtop) at=9.4u
    meas tran vcmh_step find v(xadc.vcmh) at=9.4u
    let lsb_top = ((vtop_step - vcmh_step) - (vtop_after - vcmh_after))/8
  else
    let droop_shift = (vtop_after - vcmh_after) - (vtop_before - vcmh_before)
    let droop_supply = supply_end
  end
  destroy $curplot
  let run = run + 1
end

* FIGURES
if failed eq 0
  let lsb_ratio = lsb_top/(vref_value/256)
  if (abs(steady_supply - 1.32) gt 1m) | (abs(droop_supply - 1.08) gt 1m)
    echo "Error: the supply ends at $&steady_supply and $&droop_supply V, not 1.32 and 1.08 V"
  else
    if (lsb_ratio lt 0.5) | (lsb_ratio gt 1)
      echo "Error: the top plate moves $&lsb_ratio of vref/256 for one LSB of code"
    else
      let shift_mv = (droop_shift - steady_shift)*1e3
      let shift_lsb = abs(droop_shift - steady_shift)/lsb_top
      echo "lsb_attenuation = $&lsb_ratio"
      echo "hold_shift_mv = $&shift_mv"
      echo "hold_shift_lsb = $&shift_lsb"
    end
  end
end
rusage totalcputime
.endc
.end
