.subckt settle_delay vdd vss vref go settled

* INPUT
XMIP go_n go vdd vdd sg13_lv_pmos w=0.3u l=0.26u as=0.102p ad=0.102p ps=1.28u pd=1.28u       ; 0.26 um long to cut leakage at ff_hot
XMIN go_n go vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* RAMP
* The preamplifier's recovery from a saturated trial is its rhigh loads charging MOS capacitance,
* slowest at fast and hot corners, where the bias current is lowest. Beside the cap_cmim, which
* follows the hold-off's capacitor, the ramp charges the gate of an NMOS, which adds most of its
* charge above VT and so lengthens the delay where VT is low. The ramp charges to vdd, because the
* recovery does not change with the supply. settled stops the charge, because the NMOS gate
* leaks tens of nA at vdd when hot. The detector holds settled until go falls.
XMCS feed settled vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u          ; wide, a small part of the charging resistance
XMCH charge go_n feed vdd sg13_lv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u         ; part of the charging resistance, which it raises when hot
XRR charge ramp vss rhigh w=0.5u l=21u b=12                                                     ; sets the delay's scale
XCR ramp vss cap_cmim w=8.0u l=8.0u                                                             ; 97 fF, the hold-off's capacitor
XMCAP vss ramp vss vss sg13_lv_nmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u               ; gate on the ramp, source and drain on vss
XMDS ramp go_n vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u            ; empties the channel charge in the 2 ns that go stays low

* DETECTOR
* A NAND of the ramp and go. The PMOS on the ramp is the stronger, so the threshold lies near
* vdd less the PMOS's VT and rises where VT falls (fast, hot), as the recovery lengthens. settled
* feeds back: it cuts the pull-up and adds a pull-down, so that det_n falls at once and no current
* flows once it has.
XMDN det_n ramp detect_mid vss sg13_lv_nmos w=0.15u l=6u as=0.051p ad=0.051p ps=0.98u pd=0.98u     ; weak, holds the crowbar current low
XMDE detect_mid go vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMDF det_n settled detect_mid vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMDP det_n ramp detect_top vdd sg13_lv_pmos w=0.25u l=0.5u as=0.085p ad=0.085p ps=1.18u pd=1.18u      ; twenty times the W/L of XMDN
XMDC detect_top settled vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMDR det_n go vdd vdd sg13_lv_pmos w=0.3u l=0.26u as=0.102p ad=0.102p ps=1.28u pd=1.28u      ; ends settled within a gate delay of go falling

* OUTPUT
* A strong PMOS and a narrow NMOS raise the inverter's threshold, so that the feedback starts
* as soon as det_n leaves vdd and the inverter spends little time with both devices on.
XMOP settled det_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMON settled det_n vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

.ends settle_delay
