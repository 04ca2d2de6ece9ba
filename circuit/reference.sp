* Reference and ready detector
.subckt reference VSTORE VREF VREF2 PBIAS RDY VSS

* core mirror
* Every mirror unit is 2/10 um, so each leg is a whole number of core units.
XP1a NG PG VSTORE VSTORE sg13_hv_pmos w=2u l=10u ; unit, about 5 nA at tt, long for low CLM at a 1.8 V node
XP1b NG PG VSTORE VSTORE sg13_hv_pmos w=2u l=10u ; second unit
XP2a PG PG VSTORE VSTORE sg13_hv_pmos w=2u l=10u ; diode, same unit
XP2b PG PG VSTORE VSTORE sg13_hv_pmos w=2u l=10u ; second unit

* core NMOS, 1 to 8, weak inversion
XN1a NG NG VSS VSS sg13_hv_nmos w=2u l=5u ; unit, W/L 0.4 keeps 5 nA in weak inversion
XN1b NG NG VSS VSS sg13_hv_nmos w=2u l=5u ; second unit
XN2a PG NG RS VSS sg13_hv_nmos w=16u l=5u ng=4 ; eight units, n UT ln 8 across RC
XN2b PG NG RS VSS sg13_hv_nmos w=16u l=5u ng=4 ; eight units
XRc RS VSS VSS rhigh w=0.5u l=1700u ; 5 MOhm, about 11 nA a branch at tt

* supply-slew compensation
* When the node falls in a burst, PG must fall with it, and its ground-side capacitance
* (the XN2 drains and the gate overlaps, about 50 fF) takes that current from the diode XP2,
* so every leg lost current: VREF sagged 26 mV on a 35 mV/us fall. XCs pulls the same
* charge out of RS, so XN2 sinks it from PG instead. The drawn core adds wiring from PG
* and PBIAS to NG (about 20 fF), which pulls NG down on the same fall, so XCs is sized on
* the extracted layout. On the slow fall of a 20 uA burst the core settles onto XCs's
* current, so a larger XCs lifts every leg through the burst: at 111 fF VREF2 rose 14 mV
* and the LDO settled in 6.5 us at ss_cold. A smaller one lets VREF2 sag in a 200 uA burst.
XCs VSTORE RS cap_cmim w=8.3u l=8.3u ; 103 fF

* VBE leg
XPq1 VBE PG VSTORE VSTORE sg13_hv_pmos w=2u l=10u ; one unit each
XPq2 VBE PG VSTORE VSTORE sg13_hv_pmos w=2u l=10u
XQ VBE VBE VSS VSS npn13G2 Nx=1 selft=0 ; about 30 nA with the leg currents, VBE near 0.57 V
* Self-heating is off because its thermal node stalls the timestep at nanoamps and a
* few nanowatts cannot heat the device.
XCbe VBE VSS cap_cmim w=10u l=10u ; 150 fF, holds VBE against leg steps

* VREF leg, 0.36 of VBE plus PTAT
* RA and RB were solved for 0.400 V and zero slope at 27 C at tt, with the rhigh
* temperature coefficient included, so they move together in any change.
XPr1 VREF PG VSTORE VSTORE sg13_hv_pmos w=2u l=10u ; four units, 21 nA
XPr2 VREF PG VSTORE VSTORE sg13_hv_pmos w=2u l=10u
XPr3 VREF PG VSTORE VSTORE sg13_hv_pmos w=2u l=10u
XPr4 VREF PG VSTORE VSTORE sg13_hv_pmos w=2u l=10u
XRa VREF VBE VSS rhigh w=0.5u l=6721u ; 19.9 MOhm to VBE
XRb VREF VSS VSS rhigh w=0.5u l=4339u ; 12.8 MOhm to ground
XCr VREF VSS cap_cmim w=8u l=8u ; 96 fF, small because the rhigh body already filters and start-up must settle in 50 us

* VREF2 leg, 0.73 of VBE plus PTAT
XPs1 VREF2 PG VSTORE VSTORE sg13_hv_pmos w=2u l=10u ; eight units, 43 nA
XPs2 VREF2 PG VSTORE VSTORE sg13_hv_pmos w=2u l=10u
XPs3 VREF2 PG VSTORE VSTORE sg13_hv_pmos w=2u l=10u
XPs4 VREF2 PG VSTORE VSTORE sg13_hv_pmos w=2u l=10u
XPs5 VREF2 PG VSTORE VSTORE sg13_hv_pmos w=2u l=10u
XPs6 VREF2 PG VSTORE VSTORE sg13_hv_pmos w=2u l=10u
XPs7 VREF2 PG VSTORE VSTORE sg13_hv_pmos w=2u l=10u
XPs8 VREF2 PG VSTORE VSTORE sg13_hv_pmos w=2u l=10u
XRa2 VREF2 VBE VSS rhigh w=0.5u l=3364u ; 10.0 MOhm to VBE
XRb2 VREF2 VSS VSS rhigh w=0.5u l=12258u ; 36.2 MOhm to ground
XCr2 VREF2 VSS cap_cmim w=10u l=10u ; 150 fF, small because its rhigh body is 1.5 pF and VREF2 pulls VBE while it settles

* PBIAS, 10 nA a 1/5 um unit
* PBIAS has its own diode so that the enable steps in the comparator and the LDO
* never reach the core gate.
* The diode carries two units, because a node charging at 7 mV/us drags the PBIAS
* load capacitance up with it and the sink must stay ahead of that current.
XNb1 PBIAS NG VSS VSS sg13_hv_nmos w=2u l=5u ; one core NMOS unit each, 21 nA in all
XNb2 PBIAS NG VSS VSS sg13_hv_nmos w=2u l=5u
XNb3 PBIAS NG VSS VSS sg13_hv_nmos w=2u l=5u
XNb4 PBIAS NG VSS VSS sg13_hv_nmos w=2u l=5u
XPb1 PBIAS PBIAS VSTORE VSTORE sg13_hv_pmos w=1u l=5u ; the unit that the other blocks copy
XPb2 PBIAS PBIAS VSTORE VSTORE sg13_hv_pmos w=1u l=5u ; second unit
XCpb VSTORE PBIAS cap_cmim w=10u l=10u ; 150 fF, the load gates already tie PBIAS to the node

* PBIAS boost until ready
* PBIAS carries about 1.5 pF of load gates, which 21 nA takes tens of us to pull
* down from the node. Eight more units sink until RDY rises, so the comparator is
* biased before the buffer listens to it.
XNbs PBIAS NG BOOST VSS sg13_hv_nmos w=4u l=1.25u ; W/L of eight core units, about 45 nA, short to keep its gate charge off NG
XNbw BOOST RDYB VSS VSS sg13_hv_nmos w=1u l=0.45u ; switch, on while RDY is low

* start-up
* ALIVE is pulled up by a copy of the core current against an off device. While the
* core is dead ALIVE stays low and START pulls the core gate down.
XPal ALIVE PG VSTORE VSTORE sg13_hv_pmos w=2u l=10u ; one unit
XNal ALIVE VSS VSS VSS sg13_hv_nmos w=0.5u l=10u ; off, leakage only
XCal ALIVE VSS cap_cmim w=2u l=2u ; 7 fF beside about 13 fF of wiring, holds ALIVE low on a fast ramp
XPiv START ALIVE VSTORE VSTORE sg13_hv_pmos w=0.5u l=4u ; long, little crowbar current
XNiv START ALIVE VSS VSS sg13_hv_nmos w=4u l=1u ; strong, so START falls at a low ALIVE
XNst PG START VSS VSS sg13_hv_nmos w=0.5u l=38u ; long, a kick weak enough that VREF settles from it within 50 us at ss_cold

* collapse detector
* On a node sagging in sleep VREF2 loses its headroom first, while ALIVE and TIMER keep
* their charge and a fading VREF lets ROOM rise again. DEAD rises once VREF2 falls under
* the core gate voltage plus about 90 mV, and holds the timer clear until VREF2 is back.
XPdd DEAD PBIAS VSTORE VSTORE sg13_hv_pmos w=1u l=5u ; one PBIAS unit
XNdd DEAD VREF2 VSS VSS sg13_hv_nmos w=0.5u l=10u ; 16 times the core density, trips near 0.57 V at tt and 0.64 V at ss_cold

* ready timer
* The timer runs from the core current, so RDY comes after VREF has settled from the
* start. On a charging node its threshold rises with the node, so a longer timer
* would delay the enable to a higher node at ss_cold.
XPt TIMER PG VSTORE VSTORE sg13_hv_pmos w=2u l=10u ; one unit
XNt TIMER START VSS VSS sg13_hv_nmos w=0.5u l=1u ; clears the timer while the core is dead
XNtd TIMER DEAD VSS VSS sg13_hv_nmos w=0.5u l=1u ; clears the timer while VREF2 is low
XCt TIMER VSS cap_cmim w=16u l=16u ; 390 fF
XPi1 RDYB TIMER VSTORE VSTORE sg13_hv_pmos w=0.5u l=4u ; long, little crowbar current on the slow edge
XPh1 RDYB ROOM VSTORE VSTORE sg13_hv_pmos w=0.5u l=4u ; NAND with the headroom detector
XNi1 RDYB TIMER NAND1 VSS sg13_hv_nmos w=0.5u l=4u
XNh1 NAND1 ROOM VSS VSS sg13_hv_nmos w=0.5u l=4u

* comparator headroom detector
* ROOM rises once a copy of the comparator pair, gated by VREF, can pass a PBIAS
* unit against half of it. Below that node level the comparator output is not
* defined, so RDY waits for ROOM as well as for the timer.
XPd1 DSRC PBIAS VSTORE VSTORE sg13_hv_pmos w=1u l=5u ; one PBIAS unit, 10 nA
XPd2 ROOM VREF DSRC VSTORE sg13_hv_pmos w=8u l=0.45u ; W/L as the pair's sleep density, small gate charge on VREF
XNd ROOM NG VSS VSS sg13_hv_nmos w=2u l=5u ; one core unit, about half of the PBIAS unit

* drive RDY
* RDYB crosses mid-rail slowly on the timer ramp. A 1/0.4 um pull-up drew a 1.1 uA
* crowbar peak there at ff_hot, so the pull-up is long and the pull-down stays short
* to hold RDY low on a fast ramp.
XPi2 RDY RDYB VSTORE VSTORE sg13_hv_pmos w=0.5u l=10u ; 0.28 uA fully on at ff_hot and a 1.2 V node, which bounds the stage current
XNi2 RDY RDYB VSS VSS sg13_hv_nmos w=0.5u l=0.45u

.ends reference
