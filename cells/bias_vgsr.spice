.subckt bias_vgsr vdd vss en ibias ibias_vcm

* ENABLE INVERTER
XMINVN enb en vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; long to cut leakage with en low
XMINVP enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XCWENB enb vss cparasitic c=2f  ; wire to the two clamps

* FEEDER AND RESISTOR
XMP1A x zg vdd vdd sg13_lv_pmos w=0.3u l=8u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; PMOS unit, 120 nA at gm/ID near 7
XMP1B x zg vdd vdd sg13_lv_pmos w=0.3u l=8u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XR1 x rbot vss rhigh w=0.5u l=420u  ; 1.24 Mohm sets 240 nA at VGS 0.32 V
XMNE rbot en vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; Ron drop below 0.1 mV

* SENSING DEVICE
XMN1A d1 x s1 vss sg13_lv_nmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; small gate keeps the pole at x above 2 MHz
XMN1B d1 x s1 vss sg13_lv_nmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMND s1 vdd vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; copy of MNE, same current

* PMOS INVERSION
XMP2A d1 d1 vdd vdd sg13_lv_pmos w=0.3u l=8u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; same unit as MP1, so d1 sits at the level of z
XMP2B d1 d1 vdd vdd sg13_lv_pmos w=0.3u l=8u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP3 z d1 vdd vdd sg13_lv_pmos w=0.3u l=8u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; half of MP2

* SINK ON Z
* The sink copies the feeder current, and MNS has the density and drain swing of MN1, so
* their channel-length modulation cancels over the supply range.
XMP4 n4 zg vdd vdd sg13_lv_pmos w=0.3u l=8u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN4 n4 n4 vss vss sg13_lv_nmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; MN1 unit at MN1 density
XMNS z n4 vss vss sg13_lv_nmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* COMPENSATION
* loop-break point for the stability testbench, 0 V in operation
VLOOP zg z 0
XCZ z vdd cap_cmim w=18u l=18u  ; 0.49 pF, 49 deg at ss_cold and 5% start-up within 1.4 us at every crossing

* OUTPUTS
XMO1A ibias zg vdd vdd sg13_lv_pmos w=0.3u l=8u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMO1B ibias zg vdd vdd sg13_lv_pmos w=0.3u l=8u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMO2A ibias_vcm zg vdd vdd sg13_lv_pmos w=0.3u l=8u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMO2B ibias_vcm zg vdd vdd sg13_lv_pmos w=0.3u l=8u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* START-UP
* s is precharged high while en is low, so MS1 pulls z down as soon as en rises. The keeper
* holds s high while x stays below about 0.8 of its operating level.
XMSPC s en vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSK s zg vdd vdd sg13_lv_pmos w=0.15u l=32u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; 1/8 unit, 15 nA
XMSN s x vss vss sg13_lv_nmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; sinks 8x the keeper at the operating x
XMS1 ms s vss vss sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; pulls z by 0.5 V in about 50 ns
XMSG z en ms vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* POWER-DOWN CLAMPS
XMXC x enb vss vss sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; long, its leakage adds to the R1 current
XMZC z en vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMDC d1 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNC n4 enb vss vss sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends
