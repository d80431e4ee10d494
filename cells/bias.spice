.subckt bias VDD VSS EN IB0 IB1 IB2 IB3 IB4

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

* POWER-DOWN
* EN low holds pbias at VDD and nbias at VSS, opens the kick leg and holds kick low. Left to its
* pull-up, kick would turn XMNS on between the held rails, 190 uA at tt and 0.73 mA at ff_hot.
XMEN_inv_n EN_b EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate drive only
XMEN_inv_p EN_b EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate drive only
XMEN_pbias pbias EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ outruns the mirror's 5 uA diode
XMEN_nbias nbias EN_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ outruns XMP3
XMEN_kick_top kick_top EN_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ in series with the l 20 pull-up, no drop to speak of
XMEN_kick kick EN_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds kick below XMNS's threshold
.ends
