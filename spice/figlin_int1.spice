* ---------------------------------------------------------------------------
* figlin_int1.spice : harmonic-cancelled first transconductor and integrator
* ---------------------------------------------------------------------------
.subckt figlin_int1 VDD VSS INP INN OUTP OUTN FP FN CMO CMI ISNK ISRC PDB

* ---------------------------------------------------------------------------
* Input divider
* ---------------------------------------------------------------------------
xrdiv1 INP  DIVP VSS sky130_fd_pr__res_high_po w=0.35 l=74  $ 75 kOhm unit
xrdiv2 DIVP DIVM VSS sky130_fd_pr__res_high_po w=0.35 l=74  $ unit, first half of 2R
xrdiv3 DIVM DIVN VSS sky130_fd_pr__res_high_po w=0.35 l=74  $ unit, second half of 2R
xrdiv4 DIVN INN  VSS sky130_fd_pr__res_high_po w=0.35 l=74  $ unit

* ---------------------------------------------------------------------------
* Primary pair, 8 units a side
* ---------------------------------------------------------------------------
* Each pair's well is its own common source, so body effect cannot move the
* overdrive of one pair against the other.
xmpp1 FP DIVP SP SP sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 5 uS at 0.5 uA, L=20 for flicker
xmpp2 FP DIVP SP SP sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ unit
xmpp3 FP DIVP SP SP sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ unit
xmpp4 FP DIVP SP SP sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ unit
xmpp5 FP DIVP SP SP sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ unit
xmpp6 FP DIVP SP SP sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ unit
xmpp7 FP DIVP SP SP sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ unit
xmpp8 FP DIVP SP SP sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ unit
xmpn1 FN DIVN SP SP sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ as xmpp1
xmpn2 FN DIVN SP SP sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ as xmpp1
xmpn3 FN DIVN SP SP sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ as xmpp1
xmpn4 FN DIVN SP SP sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ as xmpp1
xmpn5 FN DIVN SP SP sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ as xmpp1
xmpn6 FN DIVN SP SP sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ as xmpp1
xmpn7 FN DIVN SP SP sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ as xmpp1
xmpn8 FN DIVN SP SP sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ as xmpp1

* ---------------------------------------------------------------------------
* Auxiliary pair, 1 unit a side
* ---------------------------------------------------------------------------
* Drains are crossed, so the auxiliary current subtracts at the folding nodes.
xmap  FN INP SA SA sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ primary unit at the same current, so the same |Vov|
xman  FP INN SA SA sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ as xmap

* ---------------------------------------------------------------------------
* Tail units, 1 uA each
* ---------------------------------------------------------------------------
xmbias ISNK ISNK VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ tail unit as a diode, 1 uA from ISNK
xmtp1  SP   ISNK VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ vdsat 0.1 V, saturated at 0.15 V
xmtp2  SP   ISNK VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ unit
xmtp3  SP   ISNK VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ unit
xmtp4  SP   ISNK VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ unit
xmtp5  SP   ISNK VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ unit
xmtp6  SP   ISNK VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ unit
xmtp7  SP   ISNK VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ unit
xmtp8  SP   ISNK VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ unit
xmta   SA   ISNK VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ one unit for the auxiliary pair

* ---------------------------------------------------------------------------
* Folding sinks
* ---------------------------------------------------------------------------
xmsrc  ISRC ISRC SRCS VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 1/11 of a sink
xrsrc  SRCS VSS  VSS sky130_fd_pr__res_high_po w=0.35 l=349  $ 11 times a sink resistor
xmskp  FP   ISRC SKP  VSS sky130_fd_pr__nfet_01v8 w=88 l=20 ad=25.52 as=25.52 pd=176.58 ps=176.58  $ 1760 um2 keeps flicker under the resistor noise
xmskn  FN   ISRC SKN  VSS sky130_fd_pr__nfet_01v8 w=88 l=20 ad=25.52 as=25.52 pd=176.58 ps=176.58  $ as xmskp
xrskp  SKP  VSS  VSS sky130_fd_pr__res_high_po w=2.85 l=278  $ 31 kOhm, 0.44 V at 14 uA at tt, wide for matching
xrskn  SKN  VSS  VSS sky130_fd_pr__res_high_po w=2.85 l=278  $ as xrskp

* ---------------------------------------------------------------------------
* Cascodes and their bias
* ---------------------------------------------------------------------------
* FP feeds OUTN and FN feeds OUTP, so extra current into FP pulls the
* differential output down.
xmcp   OUTN VCAS FP   VSS sky130_fd_pr__nfet_01v8 w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ L=8 for output resistance
xmcn   OUTP VCAS FN   VSS sky130_fd_pr__nfet_01v8 w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ as xmcp
xmcasm VCAS REFG VDD  VDD sky130_fd_pr__pfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ tail unit on the filtered gate, 1 uA into the replica
xmcasr VCAS VCAS CASS VSS sky130_fd_pr__nfet_01v8 w=6.3 l=8 ad=1.83 as=1.83 pd=13.18 ps=13.18  $ cascode at 1/6.35 the width
xrcas  CASS CASB VSS sky130_fd_pr__res_high_po w=0.35 l=650  $ 650 kOhm sets the folding nodes near 0.65 V

* Power-down hold
* In power-down the outputs would float at VDD, and at release int2's input
* gates lift them above VDD as int2's tails and loads come up. xmcash holds
* VCAS a threshold below VDD, so the cascodes tie both outputs to the
* folding nodes, which the DAC holds near VREFN. xmcasx opens the replica
* and xmcmpd holds the load gates at VDD, so the hold draws only leakage.
xmcash VDD  ISNK VCAS VSS  sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ off once ISNK is below VCAS
xmcasx CASB ISRC VSS  VSS  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ ISRC is 0 in power-down, 5 mV at 1 uA
xmcmpd CMI  PDB  VDD  VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ load gates at VDD in power-down

* ---------------------------------------------------------------------------
* Loads
* ---------------------------------------------------------------------------
* Each side sits in its own well tied to its source, which keeps the load
* gates above 0.3 V at ss_cold, where CMO can still reach them. The kit's
* pfet_01v8 gives twice the output resistance at L=3.5 as at L=5 to 12, so
* keep the loads below the 4 um bin edge.
xmlp1  OUTP CMI LDP LDP sky130_fd_pr__pfet_01v8 w=60 l=3.5 ad=17.4 as=17.4 pd=120.58 ps=120.58  $ weak inversion, in the lower model bin
xmlp2  OUTP CMI LDP LDP sky130_fd_pr__pfet_01v8 w=60 l=3.5 ad=17.4 as=17.4 pd=120.58 ps=120.58  $ finger
xmlp3  OUTP CMI LDP LDP sky130_fd_pr__pfet_01v8 w=60 l=3.5 ad=17.4 as=17.4 pd=120.58 ps=120.58  $ finger
xmlp4  OUTP CMI LDP LDP sky130_fd_pr__pfet_01v8 w=60 l=3.5 ad=17.4 as=17.4 pd=120.58 ps=120.58  $ finger
xmlp5  OUTP CMI LDP LDP sky130_fd_pr__pfet_01v8 w=60 l=3.5 ad=17.4 as=17.4 pd=120.58 ps=120.58  $ finger
xmlp6  OUTP CMI LDP LDP sky130_fd_pr__pfet_01v8 w=60 l=3.5 ad=17.4 as=17.4 pd=120.58 ps=120.58  $ finger
xmlp7  OUTP CMI LDP LDP sky130_fd_pr__pfet_01v8 w=60 l=3.5 ad=17.4 as=17.4 pd=120.58 ps=120.58  $ finger
xmlp8  OUTP CMI LDP LDP sky130_fd_pr__pfet_01v8 w=60 l=3.5 ad=17.4 as=17.4 pd=120.58 ps=120.58  $ finger
xmln1  OUTN CMI LDN LDN sky130_fd_pr__pfet_01v8 w=60 l=3.5 ad=17.4 as=17.4 pd=120.58 ps=120.58  $ as xmlp1
xmln2  OUTN CMI LDN LDN sky130_fd_pr__pfet_01v8 w=60 l=3.5 ad=17.4 as=17.4 pd=120.58 ps=120.58  $ as xmlp1
xmln3  OUTN CMI LDN LDN sky130_fd_pr__pfet_01v8 w=60 l=3.5 ad=17.4 as=17.4 pd=120.58 ps=120.58  $ as xmlp1
xmln4  OUTN CMI LDN LDN sky130_fd_pr__pfet_01v8 w=60 l=3.5 ad=17.4 as=17.4 pd=120.58 ps=120.58  $ as xmlp1
xmln5  OUTN CMI LDN LDN sky130_fd_pr__pfet_01v8 w=60 l=3.5 ad=17.4 as=17.4 pd=120.58 ps=120.58  $ as xmlp1
xmln6  OUTN CMI LDN LDN sky130_fd_pr__pfet_01v8 w=60 l=3.5 ad=17.4 as=17.4 pd=120.58 ps=120.58  $ as xmlp1
xmln7  OUTN CMI LDN LDN sky130_fd_pr__pfet_01v8 w=60 l=3.5 ad=17.4 as=17.4 pd=120.58 ps=120.58  $ as xmlp1
xmln8  OUTN CMI LDN LDN sky130_fd_pr__pfet_01v8 w=60 l=3.5 ad=17.4 as=17.4 pd=120.58 ps=120.58  $ as xmlp1
xrlp   VDD  LDP VSS sky130_fd_pr__res_high_po w=2.85 l=278  $ 31 kOhm, 0.3 V at 10 uA at tt, wide for matching
xrln   VDD  LDN VSS sky130_fd_pr__res_high_po w=2.85 l=278  $ as xrlp

* ---------------------------------------------------------------------------
* Integrating capacitor
* ---------------------------------------------------------------------------
xc1a   OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=100 l=100  $ 20 pF half of C1
xc1b   OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=100 l=100  $ other half, plates swapped

* ---------------------------------------------------------------------------
* Common-mode feedback
* ---------------------------------------------------------------------------
* Cascode mirror gate filter
* The cascode mirror takes ISNK through 2 MOhm, which with its gate averages
* out the 4 us line boost at release, so VCAS does not follow the boost.
xrreff1 ISNK REFM VSS sky130_fd_pr__res_high_po w=0.35 l=1000  $ 1 MOhm, no DC current
xrreff2 REFM REFG VSS sky130_fd_pr__res_high_po w=0.35 l=1000  $ second half

* Reference leg
* VREF is the midpoint of the loads' sources and the sense-tail diode. The
* outputs then stay centred between the loads and the cascodes as the supply
* falls and the load drop rises with temperature. The diode takes the
* divider's current, so the leg needs no mirror of its own.
xrrefp LDP  VREF VSS sky130_fd_pr__res_high_po w=0.35 l=770  $ 770 kOhm from each load source, VREF sees their mean
xrrefn LDN  VREF VSS sky130_fd_pr__res_high_po w=0.35 l=770  $ as xrrefp
xrref  VREF VRB  VSS sky130_fd_pr__res_high_po w=0.35 l=385  $ the upper pair in parallel, so VREF sits at the midpoint
xmrefs VRB  PDB  VBC  VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ opens the divider in power-down
xmrefd VBC  VBC  VSS  VSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ diode for the sense tails, 0.8 to 1.2 uA

* Difference-difference sense pairs
xmta1  DA   VBC  VSS  VSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ sense tail, as the diode
xmtb1  DB   VBC  VSS  VSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as xmta1
xmsa1  CMX  OUTP DA   VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ long and narrow for a 0.3 V linear range
xmsa2  CMY  VREF DA   VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as xmsa1
xmsb1  CMX  OUTN DB   VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as xmsa1
xmsb2  CMY  VREF DB   VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as xmsa1

* Push-pull output
xmcmx  CMX  CMX  VDD  VDD sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ sense diode
xmcmy  CMY  CMY  VDD  VDD sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ reference diode
xmcmo  CMO  CMX  VDD  VDD sky130_fd_pr__pfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ half-width mirror, 0.5 uA
xmcmz  CMZ  CMY  VDD  VDD sky130_fd_pr__pfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ half-width mirror, 0.5 uA
xmnz   CMZ  CMZ  VSS  VSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ NMOS diode of the lower mirror
xmno   CMO  CMZ  VSS  VSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ pulls CMO down

* Release pull-down
* In power-down CMI floats near VDD, and after release the 1 uA CMO stage
* alone needs 15 us or more to bring the load gates down while the outputs
* sit near VSS. WAKE rises only while both outputs are below 0.5 to 0.6 V,
* and xmwd then pulls CMI down until the loads catch up. In operation at
* least one output is above 1 V, so WAKE is held at VSS.
xmwk   WAKE ISNK VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1/20 of a tail unit, tens of nA
xmwp   WAKE OUTP VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ either output high holds WAKE low
xmwn   WAKE OUTN VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as xmwp
xmwd   CMI  WAKE VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ 11 to 16 uA, slews the load gates in about 1 us

* C1 is floating and leaves the outputs with almost no common-mode
* capacitance, so Miller capacitors to CMO split the two common-mode poles.
xccp   OUTP CMO sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ 1 pF Miller capacitor
xccn   OUTN CMO sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ as xccp

.ends figlin_int1
