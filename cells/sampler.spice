.subckt sampler vdd vss vref en ibias_vcm vin bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 vtop vcmh sample top_rst

* ENABLE AND TOP-PLATE DRIVE
XIEN en_b en vdd vss sg13g2_inv_1
XITOPB topb top_rst vdd vss sg13g2_inv_1
XITOP top topb vdd vss sg13g2_inv_2
* The sink's gate also stays on its bias while the wake-up stage runs, because a sampling phase
* that starts before the release would let the floating sink fight that stage.
XIREF gref top_rst done vdd vss sg13g2_nand2_1

* TRACK DELAY
* Five delay cells hold the transmission gates a few ns behind sample on both edges, so the
* top plate opens first and the reference switches of the array never meet vin.
XD1 s1 sample vdd vss sg13g2_dlygate4sd3_1
XD2 s2 s1 vdd vss sg13g2_dlygate4sd3_1
XD3 s3 s2 vdd vss sg13g2_dlygate4sd3_1
XD4 s4 s3 vdd vss sg13g2_dlygate4sd3_1
XD5 s5 s4 vdd vss sg13g2_dlygate4sd3_1
XBTRK track s5 vdd vss sg13g2_buf_8
XITRK track_b s5 vdd vss sg13g2_inv_8

* TRANSMISSION GATES
* Widths scale with the line, so every line has the same RC. The MSB pair holds the line's
* delay under 1.5 ns at the ss_cold peak of 119 kohm um near vin = 0.55 V. The three smallest
* lines get wider gates than their share because their junctions and wiring do not shrink.
XMN0 bp0 track vin vss sg13_lv_nmos w=0.73u l=0.13u ng=1 as=0.248p ad=0.248p ps=2.14u pd=2.14u
XMP0 bp0 track_b vin vdd sg13_lv_pmos w=0.91u l=0.13u ng=1 as=0.309p ad=0.309p ps=2.50u pd=2.50u
XMN1 bp1 track vin vss sg13_lv_nmos w=1.21u l=0.13u ng=1 as=0.411p ad=0.411p ps=3.10u pd=3.10u
XMP1 bp1 track_b vin vdd sg13_lv_pmos w=1.51u l=0.13u ng=1 as=0.513p ad=0.513p ps=3.70u pd=3.70u
XMN2 bp2 track vin vss sg13_lv_nmos w=1.94u l=0.13u ng=1 as=0.659p ad=0.659p ps=4.56u pd=4.56u
XMP2 bp2 track_b vin vdd sg13_lv_pmos w=2.42u l=0.13u ng=1 as=0.823p ad=0.823p ps=5.52u pd=5.52u
XMN3 bp3 track vin vss sg13_lv_nmos w=3.88u l=0.13u ng=2 as=1.32p ad=1.32p ps=8.43u pd=8.43u
XMP3 bp3 track_b vin vdd sg13_lv_pmos w=4.84u l=0.13u ng=2 as=1.65p ad=1.65p ps=10.4u pd=10.4u
XMN4 bp4 track vin vss sg13_lv_nmos w=7.75u l=0.13u ng=4 as=2.64p ad=2.64p ps=16.2u pd=16.2u
XMP4 bp4 track_b vin vdd sg13_lv_pmos w=9.69u l=0.13u ng=5 as=3.29p ad=3.29p ps=20.1u pd=20.1u
XMN5 bp5 track vin vss sg13_lv_nmos w=15.5u l=0.13u ng=8 as=5.27p ad=5.27p ps=31.7u pd=31.7u
XMP5 bp5 track_b vin vdd sg13_lv_pmos w=19.4u l=0.13u ng=10 as=6.59p ad=6.59p ps=39.4u pd=39.4u
XMN6 bp6 track vin vss sg13_lv_nmos w=31u l=0.13u ng=16 as=10.5p ad=10.5p ps=62.7u pd=62.7u
XMP6 bp6 track_b vin vdd sg13_lv_pmos w=38.8u l=0.13u ng=19 as=13.2p ad=13.2p ps=78.2u pd=78.2u
XMN7 bp7 track vin vss sg13_lv_nmos w=62u l=0.13u ng=31 as=21.1p ad=21.1p ps=125u pd=125u
XMP7 bp7 track_b vin vdd sg13_lv_pmos w=77.5u l=0.13u ng=39 as=26.4p ad=26.4p ps=156u pd=156u
XMN8 bp8 track vin vss sg13_lv_nmos w=0.73u l=0.13u ng=1 as=0.248p ad=0.248p ps=2.14u pd=2.14u
XMP8 bp8 track_b vin vdd sg13_lv_pmos w=0.91u l=0.13u ng=1 as=0.309p ad=0.309p ps=2.50u pd=2.50u

* TOP-PLATE SWITCHES
* The PMOS of each pair carries the array's charge when the top plate is thrown above vdd at
* the start of sampling, where the NMOS alone is starved at ss_cold. vcmh's pair is a quarter.
XMTOP vtop top vcm vss sg13_lv_nmos w=3.2u l=0.13u as=1.09p ad=1.09p ps=7.08u pd=7.08u
XMTOPP vtop topb vcm vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMCMH vcmh top vcm vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMCMHP vcmh topb vcm vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* VCM REFERENCE
* Twenty equal rhigh units of 500 kohm set 0.45 x vref at 100 nA. The head switch opens the
* divider with en and lets it fall to vss, so vref draws only leakage in power-down and no
* gate on the divider is left at vref.
XR1 head r1 vss rhigh w=0.5u l=169u
XR2 r1 r2 vss rhigh w=0.5u l=169u
XR3 r2 r3 vss rhigh w=0.5u l=169u
XR4 r3 r4 vss rhigh w=0.5u l=169u
XR5 r4 r5 vss rhigh w=0.5u l=169u
XR6 r5 r6 vss rhigh w=0.5u l=169u
XR7 r6 r7 vss rhigh w=0.5u l=169u
XR8 r7 r8 vss rhigh w=0.5u l=169u
XR9 r8 r9 vss rhigh w=0.5u l=169u
XR10 r9 r10 vss rhigh w=0.5u l=169u
XR11 r10 ref vss rhigh w=0.5u l=169u
XR12 ref r12 vss rhigh w=0.5u l=169u
XR13 r12 r13 vss rhigh w=0.5u l=169u
XR14 r13 r14 vss rhigh w=0.5u l=169u
XR15 r14 r15 vss rhigh w=0.5u l=169u
XR16 r15 r16 vss rhigh w=0.5u l=169u
XR17 r16 r17 vss rhigh w=0.5u l=169u
XR18 r17 r18 vss rhigh w=0.5u l=169u
XR19 r18 r19 vss rhigh w=0.5u l=169u
XR20 r19 vss vss rhigh w=0.5u l=169u
XMHEAD head en_b vref vdd sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ long, for leakage

* BUFFER BIAS
XMDIODE ibias_vcm ibias_vcm vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMOFF ibias_vcm en_b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* Eight copies of the diode in series give an eighth of its current at every corner, where a
* narrow copy loses half of it to the narrow-width shift at ss_cold. The tail is kept this small
* so that the first stage winds the Miller capacitor up by only a few mV in a full-scale step.
XMTAIL1 tail ibias_vcm t1 vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMTAIL2 t1 ibias_vcm t2 vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMTAIL3 t2 ibias_vcm t3 vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMTAIL4 t3 ibias_vcm t4 vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMTAIL5 t4 ibias_vcm t5 vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMTAIL6 t5 ibias_vcm t6 vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMTAIL7 t6 ibias_vcm t7 vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMTAIL8 t7 ibias_vcm vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* INPUT STAGE
* Zero-volt probe for the loop-break of the stability testbench only; it carries no signal.
VPROBE vcm_fb vcm 0
XMINF afb vcm_fb tail vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMINR a ref tail vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMLF afb afb vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMLR a afb vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMAOFF a en vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* SINK BIAS
XMPX1 vbs afb vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ two copies of the load, 31 nA
XMPX2 vbs afb vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNX vbs vbs vss vss sg13_lv_nmos w=0.62u l=0.5u as=0.211p ad=0.211p ps=1.92u pd=1.92u    $ one of the sink's fingers

* CLASS-AB OUTPUT
* The Miller capacitor pulls a with every fast move of vcm. The sink's gate is tied to its bias
* while top_rst is low and floats on its capacitor to vcm while it is high. Both output devices
* then take the array's charge far above their quiescent current.
XMPO vcm a vdd vdd sg13_lv_pmos w=5u l=0.5u ng=10 as=1.7p ad=1.7p ps=10.68u pd=10.68u    $ ten load fingers, so a sits at afb
XMNO vcm gn vss vss sg13_lv_nmos w=3.1u l=0.5u ng=5 as=1.05p ad=1.05p ps=6.88u pd=6.88u    $ weak inversion at 155 nA, tens of uA at full drive
XCC a vcm cap_cmim w=26u l=26u    $ 1 pF
XCQ gn vcm cap_cmim w=8u l=8u
XMREF gn gref vbs vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMSOFF vbs en_b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCDEC vcm vss cap_cmim w=36.5u l=36.5u    $ 2 pF, keeps gn above the point where XMREF conducts

* WAKE-UP
* The first stage alone needs over 20 us to bring the Miller capacitor from vdd to its working
* charge. Until vcm first reaches ref after en rises, s stays high, a is held at its working
* level and an auxiliary stage of about 1.4 uA drives vcm. When that stage balances, its flag
* device discharges s and the keeper latches it low, which stops every branch here until the
* next power-down.
XMSPC s en vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ precharge, stronger than the keeper stack
XMSKN s sb sk vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ keeper
XMSKE sk en vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ frees s for the precharge
XISB sb s vdd vss sg13g2_inv_1
XIRUN run sb en_b vdd vss sg13g2_nor2_1    $ low in power-down, where the branches below would leak
XIDONE done run vdd vss sg13g2_inv_1
XCS s vss cap_cmim w=7.5u l=7.5u    $ 84 fF, holds the release about 0.4 us past the balance

* WAKE-UP STAGE
XMST stail ibias_vcm st1 vss sg13_lv_nmos w=6u l=4u ng=6 as=2.04p ad=2.04p ps=12.68u pd=12.68u    $ six diode fingers, 1.4 uA
XMSTS st1 run vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ under 10 mV at 1.4 uA
XMSIN vcm vcm stail vss sg13_lv_nmos w=3.5u l=4u as=1.19p ad=1.19p ps=7.68u pd=7.68u    $ 4 um, its drain sits 0.3 V below that of XMSIR
XMSFL sf vcm stail vss sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ an eighth of the vcm side
* The flag reaches s through a diode, so that with s latched low vcm has no path through the
* input device and the flag into the keeper.
XMSFD s s sf vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ diode
XMSIR sd rg stail vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ width of the whole vcm side
* The pair sees ref through a gate that opens with run, before the tail stops. Its channel
* charge then goes into rg and not into the divider, where it would take microseconds to leave.
XMSRN rg run ref vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ least size, least charge into ref
XMSRP rg sb ref vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMSRC rg done vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ holds the pair off once released
XMSPD sd sd vs vdd sg13_lv_pmos w=4u l=2u ng=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ 2 um, for the mirror's offset
XMSPO vcm sd vs vdd sg13_lv_pmos w=3.5u l=2u ng=4 as=1.19p ad=1.19p ps=7.68u pd=7.68u    $ 7/8 of the diode, as XMSIN of the pair
XMSHD vs done vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ supply of the stage, off but for the wake-up
XMVOFF vcm en_b vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ vcm starts below ref at every wake-up

* A HOLD
* 32 load fingers on two diode copies carry the current density of the load, so c sits at the
* level that a takes when the loop is balanced.
XMCP c c vdd vdd sg13_lv_pmos w=16u l=0.5u ng=32 as=5.44p ad=5.44p ps=32.7u pd=32.7u
XMCN c ibias_vcm cn vss sg13_lv_nmos w=2u l=4u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ two diode copies, 480 nA against 440 nA from the Miller capacitor
XMCS cn run vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ switch
XMCTN a run c vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ gate of a to c
XMCTP a sb c vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ small, a passes vdd in a rising step
.ends
