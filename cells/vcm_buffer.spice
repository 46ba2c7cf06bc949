.subckt vcm_buffer vdd vss vref en ibias_vcm top_rst vcm

* ENABLE AND TOP_RST CONTROLS
XIEN en_b en vdd vss sg13g2_inv_1
* The sink's gate also stays on its bias while the wake-up stage runs, because a sampling phase
* that starts before the release would let the floating sink fight that stage.
XIREF gref top_rst done vdd vss sg13g2_nand2_1
XITRB top_rst_b top_rst vdd vss sg13g2_inv_1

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

* TAIL BOOST
* At ff and 1.08 V with high-resistance rhigh the generator gives half its typical current, and
* the output devices sit deep in weak inversion. This stack, gated from the divider's 0.2 x vref
* tap, adds its weak-inversion current to the tail where the generator's current is lowest, and
* every copy of the load follows the tail. It is off with the divider in power-down. The 0.15 x
* vref tap gave too little at ff and -20 C, where the step bench read 12.2 mV.
XMTB1 tail r16 tb1 vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMTB2 tb1 r16 tb2 vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMTB3 tb2 r16 tb3 vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMTB4 tb3 r16 vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* INPUT STAGE
* Zero-volt probe for the loop-break of the stability testbench only; it carries no signal.
VPROBE vcm_fb vcm 0
XMINF afb vcm_fb tail vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ 8 um2, for the offset over mismatch
XMINR a ref tail vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMLF afb afb vdd vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ 1 um2, the offset's largest share at 0.5/0.5 um
XMLR a afb vdd vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMAOFF a en vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* SINK BIAS
XMPX1 vbs afb vdd vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ two copies of the load, 31 nA
XMPX2 vbs afb vdd vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNX vbs vbs vss vss sg13_lv_nmos w=0.62u l=0.5u as=0.211p ad=0.211p ps=1.92u pd=1.92u    $ one of the sink's fingers

* CLASS-AB OUTPUT
* The Miller capacitor pulls a with every fast move of vcm. The sink's gate is tied to its bias
* while top_rst is low and floats on its capacitor to vcm while it is high. Both output devices
* then take the array's charge far above their quiescent current.
XMPO vcm a vdd vdd sg13_lv_pmos w=10u l=1u ng=10 as=3.4p ad=3.4p ps=20.68u pd=20.68u    $ ten load fingers, so a sits at afb
XMNO vcm gn vss vss sg13_lv_nmos w=3.1u l=0.5u ng=5 as=1.05p ad=1.05p ps=6.88u pd=6.88u    $ weak inversion at 155 nA, tens of uA at full drive
XCC a vcm cap_cmim w=26u l=26u    $ 1 pF
XCQ gn vcm cap_cmim w=8u l=8u
XMREF gn gref vbs vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMSOFF vbs en_b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCDEC vcm vss cap_cmim w=16u l=16u    $ 0.38 pF; vcmh adds about 1.6 pF through its switch while sampling

* WAKE-UP
* The first stage alone needs over 20 us to bring the Miller capacitor from vdd to its working
* charge. Until vcm first reaches ref after en rises, s stays high, a is held at its working
* level and an auxiliary stage of about 1.4 uA drives vcm. When that stage balances outside a
* sampling phase, its flag device discharges s and the keeper latches it low, which stops every
* branch here until the next power-down.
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
XMSIN vcm vcm stail vss sg13_lv_nmos w=3.5u l=8u as=1.19p ad=1.19p ps=7.68u pd=7.68u    $ 8 um, its drain sits up to 0.5 V below that of XMSIR
XMSFL sf vcm stail vss sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ an eighth of the vcm side
* The flag reaches s through a diode, so that with s latched low vcm has no path through the
* input device and the flag into the keeper.
XMSFD s s sg vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ diode
* The flag acts only while top_rst is low. A full-scale first sample throws vcm far above ref,
* and a release at that moment left vcm 17 mV off at the end of the sampling phase at tt.
XMSFG sg top_rst_b sf vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMSIR sd rg stail vss sg13_lv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ width of the whole vcm side
* The pair sees ref through a gate that opens with run, before the tail stops. Its channel
* charge then goes into rg and not into the divider, where it would take microseconds to leave.
XMSRN rg run ref vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ least size, least charge into ref
XMSRP rg sb ref vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMSRC rg done vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ holds the pair off once released
XMSPD sd sd vs vdd sg13_lv_pmos w=4u l=6u ng=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ 6 um, for the mirror's offset
* The output copy is 13/16 of the diode against 7/8 for XMSIN of the pair. The skew takes out
* the mean of the offset that the drain voltage difference leaves, so the stage lands within
* about 7 mV of ref at every corner and crossing.
XMSPO vcm sd vs vdd sg13_lv_pmos w=3.25u l=6u ng=4 as=1.1p ad=1.1p ps=7.18u pd=7.18u
XMSHD vs done vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ supply of the stage, off but for the wake-up
XMVOFF vcm en_b vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ vcm starts below ref at every wake-up

* A HOLD
* 32 load fingers on two diode copies carry the current density of the load, so c sits at the
* level that a takes when the loop is balanced.
XMCP c c vdd vdd sg13_lv_pmos w=32u l=1u ng=32 as=10.88p ad=10.88p ps=65.4u pd=65.4u
XMCN c ibias_vcm cn vss sg13_lv_nmos w=2u l=4u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ two diode copies, 480 nA against 440 nA from the Miller capacitor
* Sixteen copies of the tail boost, so that c keeps the load's current density where the boost
* acts. Without them the wake-up stage held vcm 20 mV low at ff, 85 C and 1.08 V.
XMCB1 c r16 cn vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCB2 c r16 cn vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCB3 c r16 cn vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCB4 c r16 cn vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCS cn run vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ switch
XMCTN a run c vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ gate of a to c
XMCTP a sb c vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ small, a passes vdd in a rising step
.ends
