bandtag-sar offset: MSB threshold with the sampler and the array attached

.csparam vdd_value={vdd}
.csparam vref_value={vref}

* SUPPLIES AND BENCH SOURCES
* The run ramps the supplies from zero, raises en at 1 us and skips the operating point, as the
* co-simulated decks do. With the Vcm buffer's larger pair and load fingers the operating point
* failed at ss_cold_fast_passives (gmin and source stepping and the transient op), with node sets
* on the wake-up latch in either state. Each ramp is cut into 20 ns pieces as in the levels deck.
vdd vdd 0 pwl(0 0 20n {0.05*vdd} 40n {0.1*vdd} 60n {0.15*vdd} 80n {0.2*vdd} 100n {0.25*vdd} 120n {0.3*vdd} 140n {0.35*vdd} 160n {0.4*vdd} 180n {0.45*vdd} 200n {0.5*vdd}
+ 220n {0.55*vdd} 240n {0.6*vdd} 260n {0.65*vdd} 280n {0.7*vdd} 300n {0.75*vdd} 320n {0.8*vdd} 340n {0.85*vdd} 360n {0.9*vdd} 380n {0.95*vdd} 400n {vdd})
vref_source vref_source 0 pwl(0 0 20n {0.05*vref} 40n {0.1*vref} 60n {0.15*vref} 80n {0.2*vref} 100n {0.25*vref} 120n {0.3*vref} 140n {0.35*vref} 160n {0.4*vref} 180n {0.45*vref} 200n {0.5*vref}
+ 220n {0.55*vref} 240n {0.6*vref} 260n {0.65*vref} 280n {0.7*vref} 300n {0.75*vref} 320n {0.8*vref} 340n {0.85*vref} 360n {0.9*vref} 380n {0.95*vref} 400n {vref})
rref vref_source vref 20
ven en 0 pwl(0 0 1u 0 1.002u {vdd})

* Frames as the logic drives them, the first 11 us after en rises, when the bias and the Vcm
* buffer's wake-up have settled at every corner and crossing, and then one every 4 us: two cycles
* of sampling from 0.5 us into the frame, then the MSB trial and the latch clock in the second half
* of the next cycle. The MSB line falls back 0.3 us after the latch, before the next sampling.
vsample sample_in 0 pulse(0 {vdd} 12.5u 2n 2n 1.998u 4u)
vtop_rst top_rst_in 0 pulse(0 {vdd} 12.5u 2n 2n 1.998u 4u)
vlatch latch_in 0 pulse(0 {vdd} 15u 2n 2n 0.498u 4u)
vcode7 code7_in 0 pulse(0 {vdd} 14.5u 2n 2n 1.298u 4u)
vcode6 code6_in 0 0
vcode5 code5_in 0 0
vcode4 code4_in 0 0
vcode3 code3_in 0 0
vcode2 code2_in 0 0
vcode1 code1_in 0 0
vcode0 code0_in 0 0

* INPUT
* The search moves only the small source on top of vref/2, so that the printed value of each
* trial input keeps its resolution. All trials run in one transient after one start-up: the run
* stops 3.9 us into each frame, after its decision and after the MSB line has fallen, the source
* takes the next trial value, and the run resumes 0.6 us before that frame's sampling starts.
* The first trial is 0 LSB, so the start-up always runs with the source at zero.
vmid vin_mid 0 {vref/2}
vdelta vin_source vin_mid dc 0
rin vin_source vin 1k

* CONVERTER
.include cells/sar_adc.spice
xadc vdd 0 vref vin en sample_in top_rst_in latch_in
+ code0_in code1_in code2_in code3_in code4_in code5_in code6_in code7_in dp dn sar_adc

* A 1 Tohm shunt on every node, because without it the operating point at ss_cold ended with
* every node NaN. It moves vtop - vcmh by under 1 uV over a decision.
.option rshunt=1e12
* A current tolerance of 10 pA instead of the default 1 pA, because at ff_hot the fourth trial
* stopped with "timestep too small" on vref 0.6 ns into the latch edge, wherever that edge was
* moved; 10 pA is under a thousandth of the smallest current that the deck depends on (the Vcm
* divider's 100 nA), and the offset read is unchanged at the trials that ran either way.
.option abstol=1e-11

* No reltol line: the 1e-4 of the configurations' spice options stands. With the sink loads and each
* trial started from an operating point, ss_cold_fast_passives stopped on vref 0.6 ns into the
* latch edge and 1e-5 let it run. With the ramp from zero that line is no longer needed.

.control
set num_threads=1
save v(dp) v(dn) v(vin) v(xadc.vtop) v(xadc.vcmh) v(xadc.vcm) v(xadc.xsampler.top) v(xadc.xsampler.track)

let lsb = vref_value/256
let high_level = 0.8*vdd_value
let low_level = 0.2*vdd_value
let vcm_level = 0.45*vref_value
let window = 8
let low = -window
let high = window
let first = 1
let failed = 0
let injection = 0

* BISECTION
* A failed measure keeps its old value, so every measured vector is set to -1 first, and any
* trial that does not end in a clean pair of logic levels stops the search.
let frame = 0
repeat 12
  let trial = (low + high)/2
  let delta = trial*lsb
  let frame_start = 12u + 4u*frame
  let stop_at = frame_start + 3.9u
  let vcm_at = frame_start + 0.49u
  let read_at = frame_start + 3.3u
  alter vdelta dc = $&delta
  * Steps are held to 5 ns, as in the co-simulated decks, for the Vcm buffer's wake-up release,
  * and only the frames are kept.
  delete all
  stop when time = $&stop_at
  if frame eq 0
    tran 50n 60u 12u 5n uic
  else
    resume
  end

  let vcm_start = -1
  let dp_read = -1
  let dn_read = -1
  meas tran vcm_start find v(xadc.vcm) at=$&vcm_at
  meas tran dp_read find v(dp) at=$&read_at
  meas tran dn_read find v(dn) at=$&read_at

  * A failed operating point leaves the bias or the Vcm buffer off, which shows in Vcm.
  if abs(vcm_start - vcm_level) gt 20m
    echo "Error: Vcm at $&vcm_start V before sampling in frame $&frame"
    let failed = 1
    break
  end
  let above = (dp_read gt high_level) & (dn_read lt low_level)
  let below = (dn_read gt high_level) & (dp_read lt low_level)
  if (above | below) eq 0
    echo "Error: no clean decision at $&trial LSB (dp $&dp_read V, dn $&dn_read V)"
    let failed = 1
    break
  end

  * INJECTION
  * Read between the top-plate switches opening and the sampler's gates opening. The input
  * dips through its 1 kohm source as the top plate lets go, and vtop follows it through
  * the array without any change of the sampled charge, so that dip is taken out.
  if first
    let top_time = -1
    let track_time = -1
    meas tran top_time when v(xadc.xsampler.top)=low_level fall=1
    meas tran track_time when v(xadc.xsampler.track)=high_level fall=1
    if (top_time lt 14.49u) | (track_time le top_time)
      echo "Error: top-plate switches not open before the sampler's gates"
      let failed = 1
      break
    end
    let read_time = (top_time + track_time)/2
    let vtop_before = -1
    let vcmh_before = -1
    let vin_before = -1
    let vtop_after = -1
    let vcmh_after = -1
    let vin_after = -1
    meas tran vtop_before find v(xadc.vtop) at=14.49u
    meas tran vcmh_before find v(xadc.vcmh) at=14.49u
    meas tran vin_before find v(vin) at=14.49u
    meas tran vtop_after find v(xadc.vtop) at=$&read_time
    meas tran vcmh_after find v(xadc.vcmh) at=$&read_time
    meas tran vin_after find v(vin) at=$&read_time
    let injection = ((vtop_after - vcmh_after) - (vtop_before - vcmh_before) - (vin_after - vin_before))*1e3
    let first = 0
  end

  if above
    let high = trial
  else
    let low = trial
  end
  let frame = frame + 1
end

* FIGURES
if failed eq 0
  if (low eq -window) | (high eq window)
    echo "Error: MSB threshold outside +-8 LSB of vref/2"
  else
    let offset_lsb = (low + high)/2
    let offset_mv = offset_lsb*lsb*1e3
    let offset_abs_lsb = abs(offset_lsb)
    echo "offset_lsb = $&offset_lsb"
    echo "offset_mv = $&offset_mv"
    echo "offset_abs_lsb = $&offset_abs_lsb"
    echo "injection_mv = $&injection"
  end
end
rusage all
.endc
.end
