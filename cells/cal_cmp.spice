.subckt cal_cmp VDD VSS EN IN REF CMP IB

* INPUT FILTERS
* The two networks are alike segment for segment and drawn interleaved. Each is 0.97 Mohm and
* about 15 pF (the MOS capacitor and the input device's gate), so tau is 13.4 to 15.6 us at the
* three corners, which leaves six tau well inside the 96 us that the logic waits a bit.
XRin1 IN in_1 VSS sky130_fd_pr__res_high_po w=0.35 l=64.5 $ 61 kohm a segment, w 0.35 for the fewest squares of area
XRin2 in_1 in_2 VSS sky130_fd_pr__res_high_po w=0.35 l=64.5
XRin3 in_2 in_3 VSS sky130_fd_pr__res_high_po w=0.35 l=64.5
XRin4 in_3 in_4 VSS sky130_fd_pr__res_high_po w=0.35 l=64.5
XRin5 in_4 in_5 VSS sky130_fd_pr__res_high_po w=0.35 l=64.5
XRin6 in_5 in_6 VSS sky130_fd_pr__res_high_po w=0.35 l=64.5
XRin7 in_6 in_7 VSS sky130_fd_pr__res_high_po w=0.35 l=64.5
XRin8 in_7 in_8 VSS sky130_fd_pr__res_high_po w=0.35 l=64.5
XRin9 in_8 in_9 VSS sky130_fd_pr__res_high_po w=0.35 l=64.5
XRin10 in_9 in_10 VSS sky130_fd_pr__res_high_po w=0.35 l=64.5
XRin11 in_10 in_11 VSS sky130_fd_pr__res_high_po w=0.35 l=64.5
XRin12 in_11 in_12 VSS sky130_fd_pr__res_high_po w=0.35 l=64.5
XRin13 in_12 in_13 VSS sky130_fd_pr__res_high_po w=0.35 l=64.5
XRin14 in_13 in_14 VSS sky130_fd_pr__res_high_po w=0.35 l=64.5
XRin15 in_14 in_15 VSS sky130_fd_pr__res_high_po w=0.35 l=64.5
XRin16 in_15 inf VSS sky130_fd_pr__res_high_po w=0.35 l=64.5
XRref1 REF ref_1 VSS sky130_fd_pr__res_high_po w=0.35 l=64.5 $ same network as IN
XRref2 ref_1 ref_2 VSS sky130_fd_pr__res_high_po w=0.35 l=64.5
XRref3 ref_2 ref_3 VSS sky130_fd_pr__res_high_po w=0.35 l=64.5
XRref4 ref_3 ref_4 VSS sky130_fd_pr__res_high_po w=0.35 l=64.5
XRref5 ref_4 ref_5 VSS sky130_fd_pr__res_high_po w=0.35 l=64.5
XRref6 ref_5 ref_6 VSS sky130_fd_pr__res_high_po w=0.35 l=64.5
XRref7 ref_6 ref_7 VSS sky130_fd_pr__res_high_po w=0.35 l=64.5
XRref8 ref_7 ref_8 VSS sky130_fd_pr__res_high_po w=0.35 l=64.5
XRref9 ref_8 ref_9 VSS sky130_fd_pr__res_high_po w=0.35 l=64.5
XRref10 ref_9 ref_10 VSS sky130_fd_pr__res_high_po w=0.35 l=64.5
XRref11 ref_10 ref_11 VSS sky130_fd_pr__res_high_po w=0.35 l=64.5
XRref12 ref_11 ref_12 VSS sky130_fd_pr__res_high_po w=0.35 l=64.5
XRref13 ref_12 ref_13 VSS sky130_fd_pr__res_high_po w=0.35 l=64.5
XRref14 ref_13 ref_14 VSS sky130_fd_pr__res_high_po w=0.35 l=64.5
XRref15 ref_14 ref_15 VSS sky130_fd_pr__res_high_po w=0.35 l=64.5
XRref16 ref_15 reff VSS sky130_fd_pr__res_high_po w=0.35 l=64.5
XCin VSS inf VSS VSS sky130_fd_pr__nfet_01v8 w=144 l=10 nf=12 ad=20.88 as=24.36 pd=147.48 ps=172.06 $ gate capacitor, 4x the density of MIM, in inversion above 0.8 V
XCref VSS reff VSS VSS sky130_fd_pr__nfet_01v8 w=144 l=10 nf=12 ad=20.88 as=24.36 pd=147.48 ps=172.06 $ same as XCin, fingers interleaved with it

* BIAS AND POWER-DOWN
* EN low opens IB and the diode pulls nbias to VSS, so every current stops. A pull-down on
* nbias was left out because it made ngspice's DC sweeps fall back to gmin stepping at every point.
XMinv_n EN_b EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate drive only
XMinv_p EN_b EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate drive only
XMen_ib nbias EN IB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 11 mV drop at 2.5 uA, opens IB with EN low
XMbias nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit for 2.5 uA, Vdsat about 0.1 V
XMtail1 tail1 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=2 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ three units, 7.5 uA
XMtail2 tail2 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit, 2.5 uA

* PREAMPLIFIER
* Resistor loads need no headroom for a PMOS threshold, which reaches 1.2 V in a long pfet_01v8
* at ss and -40 C. The pair runs in weak inversion (gm/Id 19 to 24).
XMin_p p1 inf tail1 VSS sky130_fd_pr__nfet_01v8 w=200 l=5 nf=16 ad=29 as=32.625 pd=204.64 ps=230.22 $ 1000 um2, sigma of the pair 0.15 mV from Avt 3.36 mV um
XMin_n n1 reff tail1 VSS sky130_fd_pr__nfet_01v8 w=200 l=5 nf=16 ad=29 as=32.625 pd=204.64 ps=230.22 $ common centroid with XMin_p and end dummies
XRload_p1 VDD load_p1 VSS sky130_fd_pr__res_high_po w=1.41 l=71.5 $ 134 kohm in eight, 0.5 V drop, 100 um2 a segment holds the loads to 0.04 mV sigma
XRload_p2 load_p1 load_p2 VSS sky130_fd_pr__res_high_po w=1.41 l=71.5
XRload_p3 load_p2 load_p3 VSS sky130_fd_pr__res_high_po w=1.41 l=71.5
XRload_p4 load_p3 load_p4 VSS sky130_fd_pr__res_high_po w=1.41 l=71.5
XRload_p5 load_p4 load_p5 VSS sky130_fd_pr__res_high_po w=1.41 l=71.5
XRload_p6 load_p5 load_p6 VSS sky130_fd_pr__res_high_po w=1.41 l=71.5
XRload_p7 load_p6 load_p7 VSS sky130_fd_pr__res_high_po w=1.41 l=71.5
XRload_p8 load_p7 p1 VSS sky130_fd_pr__res_high_po w=1.41 l=71.5
XRload_n1 VDD load_n1 VSS sky130_fd_pr__res_high_po w=1.41 l=71.5 $ interleaved with the p1 load
XRload_n2 load_n1 load_n2 VSS sky130_fd_pr__res_high_po w=1.41 l=71.5
XRload_n3 load_n2 load_n3 VSS sky130_fd_pr__res_high_po w=1.41 l=71.5
XRload_n4 load_n3 load_n4 VSS sky130_fd_pr__res_high_po w=1.41 l=71.5
XRload_n5 load_n4 load_n5 VSS sky130_fd_pr__res_high_po w=1.41 l=71.5
XRload_n6 load_n5 load_n6 VSS sky130_fd_pr__res_high_po w=1.41 l=71.5
XRload_n7 load_n6 load_n7 VSS sky130_fd_pr__res_high_po w=1.41 l=71.5
XRload_n8 load_n7 n1 VSS sky130_fd_pr__res_high_po w=1.41 l=71.5
XCp1 VSS p1 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=10 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16 $ 2.5 pF holds the preamplifier near 0.4 MHz, whose open 4.5 MHz band made the largest noise term
XCn1 VSS n1 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=10 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16 $ same on n1

* SECOND STAGE
XMpair_p d2 n1 tail2 VSS sky130_fd_pr__nfet_01v8 w=40 l=4 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 160 um2, 0.37 mV sigma divided by the preamplifier's gain of 8 to 14
XMpair_n o2 p1 tail2 VSS sky130_fd_pr__nfet_01v8 w=40 l=4 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ common centroid with XMpair_p
XMmir_d d2 d2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ lvt for headroom at 1.62 V, l 20 for gain
XMmir_o o2 d2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches XMmir_d

* GAIN STAGE
* XMgain copies the mirror device and carries about the sink's 1.25 uA when o2 sits at d2,
* which leaves no systematic offset. The keeper's gate on nbias keeps it near off while IB
* flows, and pulls o3 high, so CMP low, once IB stops.
XMgain o3 o2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same as XMmir_o
XMsink o3 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half a unit, 1.25 uA
XMkeep o3 nbias VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ with its gate on VSS it took 0.83 uA at ff_hot and moved the trip point 0.15 mV

* OUTPUT
* CMP = NOR(o3, EN_b): high only with EN high and the filtered IN above the filtered REF.
XMnor_pe nor_mid EN_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series, each twice the NMOS width for about equal edges
XMnor_po CMP o3 nor_mid VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ l 0.5 as in the other gate drives, for low leakage at ff and 125 C
XMnor_no CMP o3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives only the logic's input and its wire
XMnor_ne CMP EN_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds CMP at VSS with EN low
.ends cal_cmp
