* bovra_cml_to_cmos: outp and outn of the CML buffer to a 1.2 V CMOS level on out

.subckt bovra_cml_to_cmos iovdd iovss vdd vss esd bias outp outn out

* input dividers to 0.85 of outp and outn, which keep the pair out of
* saturation, with speed-up capacitors
XRB1 outp b1 iovss rppd w=1u l=7.5u
XRB2 outn b2 iovss rppd w=1u l=7.5u
XRG1 b1 iovss iovss rppd w=0.5u l=21.1u
XRG2 b2 iovss iovss rppd w=0.5u l=21.1u
XCB1 outp b1 cap_cmim w=8u l=8u
XCB2 outn b2 cap_cmim w=8u l=8u

* gain pair with a resistor tail; c1 falls as outp rises
XQ1 c1 b1 et iovss npn13G2 Nx=1
XQ2 c2 b2 et iovss npn13G2 Nx=1
XRL1 iovdd c1 iovss rppd w=2u l=6.3u
XRL2 iovdd c2 iovss rppd w=2u l=6.3u
XRT et iovss iovss rppd w=1u l=6.3u

* followers and level shift, with speed-up capacitors. The followers'
* collectors sit on fc, a resistor below iovdd, which keeps their Vce under
* 1.6 V with the collectors' swing of about 0.9 V
XRFC iovdd fc iovss rppd w=4u l=2.9u
XQF1 fc c1 e1 iovss npn13G2 Nx=1
XQF2 fc c2 e2 iovss npn13G2 Nx=1
XRS1 e1 d1 iovss rppd w=1u l=5.2u
XRS2 e2 d2 iovss rppd w=1u l=5.2u
XCS1 e1 d1 cap_cmim w=12u l=12u
XCS2 e2 d2 cap_cmim w=12u l=12u

* sinks, degenerated, mirrored from kd at sixteen times the diode; their
* current sets how fast d1 and d2 fall
XMS1 d1 kd s1 iovss sg13_lv_nmos w=24u l=0.5u
XMS2 d2 kd s2 iovss sg13_lv_nmos w=24u l=0.5u
XRD1 s1 vss iovss rppd w=2u l=0.6u
XRD2 s2 vss iovss rppd w=2u l=0.6u

* common-mode loop: g, the mean of d1 and d2, is held a little below the
* output inverter's trip point by a replica inverter with a weaker PMOS,
* which trims the sinks' current through a PMOS source into their diode
XRA1 d1 g iovss rhigh w=0.5u l=37u
XRA2 d2 g iovss rhigh w=0.5u l=37u
XCG vss g vss iovss sg13_lv_nmos w=16u l=16u
XMRP h g vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMRN h g vss iovss sg13_lv_nmos w=0.6u l=0.13u
XMC kd h vdd vdd sg13_lv_pmos w=4u l=0.5u
XMD kd kd sd iovss sg13_lv_nmos w=1.5u l=0.5u
XRDD sd vss iovss rppd w=2u l=9.6u

* feed-forward into the mirror from the mean of e1 and e2, so the sinks'
* current follows iovdd and the loop only trims it
XRF1 e1 kd iovss rhigh w=0.5u l=24u
XRF2 e2 kd iovss rhigh w=0.5u l=24u

* output inverter on d1; gates of the same size balance d2. Every NMOS
* bulk is the substrate, iovss, as in the other cells
XMOP out d1 vdd vdd sg13_lv_pmos w=16u l=0.13u
XMON out d1 vss iovss sg13_lv_nmos w=6u l=0.13u
XMBP vdd d2 vdd vdd sg13_lv_pmos w=16u l=0.13u
XMBN vss d2 vss iovss sg13_lv_nmos w=6u l=0.13u

.ends bovra_cml_to_cmos
