* Gated LDO
.subckt ldo VSTORE VREF2 PBIAS RDY EN ENB FB VOUT VSS

* bias legs switched by EN
* Switch the legs at their drains. A switch at the sources leaves a node that only leakage defines
* while off, and the operating point then fails to converge at 0 C.
XP1 NBIAS_ON PBIAS VSTORE VSTORE sg13_hv_pmos w=16u l=2.5u ; 32 PBIAS units, 320 nA reference, half length to keep gate charge off PBIAS
XS1 NBIAS ENB NBIAS_ON VSTORE sg13_hv_pmos w=2u l=0.5u ; switch
XP2 CASC_ON PBIAS VSTORE VSTORE sg13_hv_pmos w=10u l=2.5u ; 20 units for the cascode bias
XS2 CASC ENB CASC_ON VSTORE sg13_hv_pmos w=2u l=0.5u ; switch

* keep-alive legs
XP3 NBIAS PBIAS VSTORE VSTORE sg13_hv_pmos w=0.5u l=250u ; about 0.1 nA, 3 nA tail in sleep
XP4 CASC PBIAS VSTORE VSTORE sg13_hv_pmos w=0.5u l=40u ; keeps the cascodes conducting in sleep

* tail and cascode bias
XN1 NBIAS NBIAS VSS VSS sg13_hv_nmos w=2u l=1u ; reference diode
XN2 TAIL NBIAS VSS VSS sg13_hv_nmos w=64u l=1u ng=4 ; 32 times the diode, wide for 80 mV headroom
XMD CASC CASC TAIL VSS sg13_hv_nmos w=0.5u l=4u ; narrow, its VGS sets the pair's VDS above the tail

* input pair, cascodes and mirror
* Keep the pair small. The tail node falls about 0.2 V at enable, and the overlap charge that this
* puts on VREF2 grows with the width.
XM1 D1 FB TAIL VSS sg13_hv_nmos w=8u l=0.5u ng=2 ; small for the VREF2 kick
XM2 D2 VREF2 TAIL VSS sg13_hv_nmos w=8u l=0.5u ng=2 ; small for the VREF2 kick
XM3 MIRROR CASC D1 VSS sg13_hv_nmos w=20u l=0.5u ng=2 ; low density, small VGS
XM4 GATE CASC D2 VSS sg13_hv_nmos w=20u l=0.5u ng=2 ; keeps the gate swing off VREF2
XM5 MIRROR MIRROR VSTORE VSTORE sg13_hv_pmos w=20u l=0.4u ng=2 ; low VSG at a 1.1 V node, minimum length for the mirror pole
XM6 GATE MIRROR VSTORE VSTORE sg13_hv_pmos w=20u l=0.4u ng=2 ; matches XM5

* pass device
XMP VOUT GATE VSTORE VSTORE sg13_hv_pmos w=280u l=0.4u ng=14 ; 200 uA at VSD 0.3 V over the amplifier floor at ss_cold, minimum length for less gate load

* compensation and output capacitor
* Keep XRZ near 1/gm of the input pair or below. A larger value lifts the 200 uA loop gain to a shelf
* near 0 dB past the zero, and the crossover then runs out to the gate pole.
XRZ GATE ZERO VSS rppd w=0.5u l=31u ; about 16 kOhm, zero near the output pole at 20 uA, balanced against the 200 uA margin at ff_hot
XCC ZERO VOUT cap_cmim w=29.4u l=29.4u ; 1.3 pF, crossover over 4 MHz with 7 nA PBIAS at ss_cold
XCO VOUT VSS cap_cmim w=81.6u l=81.6u ; 10 pF

* PBIAS held to the node
* PBIAS carries the gates of every PMOS bias leg, and their drains and wiring hold it
* to ground. On a node falling at 200 mV/us the reference's 21 nA diode could not pull
* it down as fast, the PBIAS legs lost 50 mV of VSG by the end of the burst at ss_cold,
* and the amplifier's tail with them.
XCPB VSTORE PBIAS cap_cmim w=26u l=26u ; 1 pF, carries PBIAS down with the node; it slows PBIAS at start-up, and 1 pF leaves VREF 0.5% low 50 us after a 1 us ramp at ss_cold

* output pull-down in sleep
XPD VOUT ENB VSS VSS sg13_hv_nmos w=1u l=0.5u ; sinks the pass leakage

* pass-gate pre-bias
* While off, the kept-alive tail flows from the replica through XM4 and XM2, so the pass device
* idles at about 1.7 times the tail current.
XPR PRE PRE VSTORE VSTORE sg13_hv_pmos w=188u l=0.4u ng=9 ; two thirds of the pass width, same length
XSP GATE EN PRE VSTORE sg13_hv_pmos w=2u l=0.5u ; switch, high gate levels
XSN GATE ENB PRE VSS sg13_hv_nmos w=2u l=0.5u ; switch, pulls a low gate up after a burst

* pass gate held at the node until ready
* The switches above barely conduct below a 1.2 V node at ss_cold, and the gate then
* lags a charging node by over 0.5 V, so the pass device drew several uA into the pull-down.
XPU GATE RDY VSTORE VSTORE sg13_hv_pmos w=4u l=0.5u ; charges the gate and Miller load at 18 mV/us within 0.2 V of a 0.6 V node, ss_cold

* disable kick
* XPK rests just under its threshold as a quarter copy of XDK, so the first few hundred
* millivolts of the falling EN edge, coupled through XCK, turn it on hard. A pull-up resting
* at the node waits for EN to fall by a PMOS threshold, which at a 1.1 V node comes after
* the load is off.
XNK REST NBIAS VSS VSS sg13_hv_nmos w=2u l=1u ; copy of XN1, 320 nA while enabled, KICK back at rest within 1 us of the rising edge
XDK REST REST VSTORE VSTORE sg13_hv_pmos w=160u l=0.4u ng=16 ; four times XPK at the same length and finger width, XPK rests near 80 nA
XRK REST KICK VSS rhigh w=0.5u l=40u ; about 120 kOhm, kick of some tens of ns
XCK KICK EN cap_cmim w=5u l=5u ; 37 fF, larger values pull the gate up before the load is off at ss_cold
XPK GATE KICK VSTORE VSTORE sg13_hv_pmos w=40u l=0.4u ng=4 ; lifts the pass gate 0.4 V in 6 ns at ss_cold

* shutdown after disable
* XS1 leaves NBIAS floating at its running level, and the tail then decays over some 60 us
* while the amplifier keeps regulating into XPD. As VOUT falls, XCC also drags the gate
* down faster than the PRE diode can lift it, so the pass device kept feeding XPD. For a
* few microseconds after EN falls, while one PBIAS unit brings HOLD back up to the node,
* XND drains NBIAS and XPG2 holds the gate at the node. XND drains it into the wide diode
* XNQ, not to ground, so NBIAS stops near its sleep level: emptied to ground, it waited
* for XP3's 0.1 nA and started the next burst 60 mV lower than the first, with the tail
* at 0.9 V, and the tail's fall at the enable then pulled VREF2 down further.
* XCT ties HOLD to the node, so the window stays shut while the node charges from zero.
XPT HOLD PBIAS VSTORE VSTORE sg13_hv_pmos w=0.5u l=2.5u ; one PBIAS unit, about 10 nA
XCT VSTORE HOLD cap_cmim w=6u l=6u ; 54 fF, window near 3 us at tt, to the node so that HOLD rises with it at power-up
XNT HOLD EN VSS VSS sg13_hv_nmos w=0.5u l=2u ; clears HOLD through the burst, long so that EN creeping up at power-up cannot open the window
XPW WINDOW HOLD VSTORE VSTORE sg13_hv_pmos w=0.5u l=2u ; long inverter, little crowbar on a slow input
XNW WINDOW HOLD VSS VSS sg13_hv_nmos w=0.5u l=2u ; long inverter

* Each series pair shares its middle diffusion, so DRAIN_D and LIFT carry no wire.
* Keep the ENB switch on the NBIAS side and small, because in sleep it adds its
* capacitance to NBIAS, which XP3 charges at 0.1 nA before the first burst.
XNDE NBIAS ENB DRAIN_D VSS sg13_hv_nmos w=0.5u l=0.5u ; off through the burst
XND DRAIN_D WINDOW DRAIN_Q VSS sg13_hv_nmos w=0.5u l=1u ; small, yet the LDO draws 5 nA 2 us after the edge at ss_cold and a 1.1 V node, and little leakage at ff_hot
XNQ DRAIN_Q DRAIN_Q VSS VSS sg13_hv_nmos w=20u l=0.5u ; 20 times XN1's W/L, so XN1 is left at a twentieth of the window's last few nA
XPG2 LIFT HOLD VSTORE VSTORE sg13_hv_pmos w=1u l=0.4u ; holds the gate against the few uA of XCC drag as XPD empties VOUT, small for little pull on the gate at power-up
XPG1 GATE EN LIFT VSTORE sg13_hv_pmos w=1u l=0.4u ; off through the burst, on the gate side so that LIFT sits at the node and the operating point converges

* slew assist
* XPA copies the feedback-side current. It falls under the XNA sink while VOUT is more than
* about 50 mV below VREF2, and the gate is then pulled down through XNL.
XPA DETECT MIRROR VSTORE VSTORE sg13_hv_pmos w=5u l=0.4u ; quarter copy of XM5, light on the mirror node
XNA DETECT NBIAS VSS VSS sg13_hv_nmos w=2u l=1u ; scaled with XPA, trips at about a fifth of the tail
XPI ASSIST DETECT VSTORE VSTORE sg13_hv_pmos w=1u l=0.5u ; inverter
XNI ASSIST DETECT VSS VSS sg13_hv_nmos w=1u l=0.5u ; inverter
XNS GATE ASSIST ASSIST_D VSS sg13_hv_nmos w=4u l=0.5u ; switch
XNL ASSIST_D NBIAS ASSIST_S VSS sg13_hv_nmos w=25u l=0.5u ; limits the assist to a few uA
XNE ASSIST_S EN VSS VSS sg13_hv_nmos w=4u l=0.5u ; off in sleep

* estimated wire loads
* GATE crosses the 14 fingers of the pass device and reaches the switches, so it is the long run.
Xw_gate GATE VSS cparasitic c=50f
Xw_mirror MIRROR VSS cparasitic c=20f
Xw_pre PRE VSS cparasitic c=20f
Xw_nbias NBIAS VSS cparasitic c=15f
Xw_d1 D1 VSS cparasitic c=10f
Xw_d2 D2 VSS cparasitic c=10f
Xw_tail TAIL VSS cparasitic c=10f
Xw_casc CASC VSS cparasitic c=10f
Xw_nbias_on NBIAS_ON VSS cparasitic c=5f
Xw_casc_on CASC_ON VSS cparasitic c=5f
Xw_zero ZERO VSS cparasitic c=5f
Xw_detect DETECT VSS cparasitic c=5f
Xw_assist ASSIST VSS cparasitic c=5f
Xw_assist_d ASSIST_D VSS cparasitic c=5f
Xw_assist_s ASSIST_S VSS cparasitic c=5f
Xw_kick KICK VSS cparasitic c=5f
Xw_rest REST VSS cparasitic c=5f
Xw_hold HOLD VSS cparasitic c=5f
Xw_window WINDOW VSS cparasitic c=5f
Xw_drain_q DRAIN_Q VSS cparasitic c=5f

.ends ldo
