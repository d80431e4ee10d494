.subckt bias VDD VSS EN IB0 IB1 IB2 IB3 IB4 IB5

* BETA MULTIPLIER
* The mirror PMOS are lvt because a pfet_01v8 diode needs about 1.28 V at ss and -40 C,
* which left no headroom at 1.62 V and let the core settle with the kick device still on.
XMN1 nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, long for low DIBL
XMN2 pbias nbias source VSS sky130_fd_pr__nfet_01v8 w=8 l=4 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ four units, K = 4
XRS source VSS VSS sky130_fd_pr__res_high_po w=1.41 l=107 $ 5 uA a branch at tt
XMP3 nbias pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ two units, long for supply rejection
XMP4 pbias pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ two units

* START-UP
* The pull-up gate sits on nbias, so the leg shuts itself off once the core runs.
XMPK kick nbias kick_top VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt fires by 1.25 V at -40 C, l 20 keeps the leg under 0.5 uA
XMNK kick nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ outruns the pull-up
XMNS pbias kick nbias VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kick current at zero state

* OUTPUTS
XMOUT0 IB0 pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ four units, 10 uA
XMOUT1 IB1 pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ four units, 10 uA
XMOUT2 IB2 pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ four units, 10 uA
XMOUT3 IB3 pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ four units, 10 uA
XMOUT4 IB4 pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ two units, 5 uA
XMOUT5 IB5 pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one unit, 2.5 uA for the comparator, which needs no matching to the others

* POWER-DOWN
* EN low holds pbias at VDD and nbias at VSS, opens the kick leg and holds kick low. Left to its
* pull-up, kick would turn XMNS on between the held rails, 190 uA at tt and 0.73 mA at ff_hot.
* The PMOS switches are l 0.5 because pfet_01v8 at l 0.15 leaks about 0.2 uA/um at ff, 125 C.
XMEN_inv_n EN_b EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switches at 0.38 to 0.43 VDD at the three corners, -40 C to 125 C
XMEN_inv_p EN_b EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ at l 0.15 it leaked 0.36 uA with EN high at ff_hot
XMEN_buf_n EN_buf EN_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate drive only
XMEN_buf_p EN_buf EN_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate drive only
XMEN_pbias pbias EN_buf VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gated from EN itself, it took 1.8% off the outputs with EN at 0.7 VDD at ff_hot
XMEN_nbias nbias EN_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sinks MP3's leakage, 17 nA at ff_hot
XMEN_kick_top kick_top EN_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ at l 0.15 it let 52 nA through the open leg at ff_hot
XMEN_kick kick EN_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds kick within 0.1 mV of VSS
.ends
