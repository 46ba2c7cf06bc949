bandtag-sar droop_hold: shift of the held top plate while the supply steps from 1.32 to 1.08 V

* SUPPLIES AND BENCH SOURCES
* The bench sets the supply itself. The supply ramps up from zero in 20 ns pieces and en rises at
* 1 us, as in the power-up bench, because the operating point at ss_cold with en high did not
* converge and left Vcm 28 mV low at the first sample. The supply holds 1.32 V through sampling,
* and in the second run vdroop takes it down to 1.08 V in 2 us after the MSB trial has started.
.csparam vref_value={vref}
vdd vdd vdd_droop pwl(0 0 20n {0.05*1.32} 40n {0.10*1.32} 60n {0.15*1.32} 80n {0.20*1.32} 100n {0.25*1.32} 120n {0.30*1.32} 140n {0.35*1.32} 160n {0.40*1.32} 180n {0.45*1.32} 200n {0.50*1.32} 220n {0.55*1.32} 240n {0.60*1.32} 260n {0.65*1.32} 280n {0.70*1.32} 300n {0.75*1.32} 320n {0.80*1.32} 340n {0.85*1.32} 360n {0.90*1.32} 380n {0.95*1.32} 400n {1.00*1.32})
vdroop vdd_droop 0 pwl(0 0 8.5u 0 10.5u 0)
vref_source vref_source 0 pwl(0 0 400n {vref})
rref vref_source vref 20
ben en 0 v = v(vdd) * v(en_pattern)
ven en_pattern 0 pwl(0 0 1u 0 1.002u 1)

* One frame as the logic drives it, as in the offset bench, with the logic's outputs on vdd:
* two cycles of sampling, the MSB trial with one latch clock, then the code held. code3 rises
* at 13 us, and the first run reads the top plate's step for 8 LSB from it.
vsample sample_pattern 0 pwl(0 0 5u 0 5.002u 1 7u 1 7.002u 0)
vtop_rst top_rst_pattern 0 pwl(0 0 5u 0 5.002u 1 7u 1 7.002u 0)
vlatch latch_pattern 0 pwl(0 0 7.5u 0 7.502u 1 8u 1 8.002u 0)
vcode7 code7_pattern 0 pwl(0 0 7u 0 7.002u 1)
vcode3 code3_pattern 0 pwl(0 0 13u 0 13.002u 1)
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
    alter @vdroop[pwl] = [ 0 0 8.5u 0 10.5u -0.24 ]
  end
  tran 10n 14u 0 100n uic

  let vcm_start = -1
  let dp_read = -1
  let dn_read = -1
  let supply_end = -1
  meas tran vcm_start find v(xadc.vcm) at=4.99u
  meas tran dp_read find v(dp) at=8.4u
  meas tran dn_read find v(dn) at=8.4u
  meas tran supply_end find v(vdd) at=12.5u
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
  meas tran vtop_before find v(xadc.vtop) at=8.4u
  meas tran vcmh_before find v(xadc.vcmh) at=8.4u
  meas tran vtop_after find v(xadc.vtop) at=12.5u
  meas tran vcmh_after find v(xadc.vcmh) at=12.5u
  if run eq 0
    let steady_shift = (vtop_after - vcmh_after) - (vtop_before - vcmh_before)
    let steady_supply = supply_end
    let vtop_step = -1
    let vcmh_step = -1
    meas tran vtop_step find v(xadc.vtop) at=13.9u
    meas tran vcmh_step find v(xadc.vcmh) at=13.9u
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
rusage all
.endc
.end
