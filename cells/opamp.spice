.subckt opamp VDD VSS INP INN OUT IB

* BIAS FROM IB
Xbias_ref IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 10 uA unit of the NMOS sinks
Xtail tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=1 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2 $ 88 uA at tt, wide for low vdsat at ss_cold
Xpbias_sink pbias IB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 5 uA into pbias diode
Xpcas_sink pcas IB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 5 uA into pcas diode
Xpbias_diode pbias pbias VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA unit of the PMOS sources
Xncas_source ncas pbias VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA into ncas diode
Xpcas_diode pcas pcas VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak diode, sets folding source vsd
Xncas_diode ncas ncas VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=5 nf=1 ad=0.41 as=0.41 pd=3.38 ps=3.38 $ mirror's L, so vds tracks its vdsat

* INPUT PAIR
Xin_p foldp INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=320 l=0.5 nf=32 ad=46.4 as=49.3 pd=329.3 ps=349.9 $ weak inversion for noise and tail headroom
Xin_n foldn INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=320 l=0.5 nf=32 ad=46.4 as=49.3 pd=329.3 ps=349.9 $ weak inversion for noise and tail headroom

* FOLDING SOURCES AND CASCODES
Xfold_p foldp pbias VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2.5 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48 $ 50 uA, 100 um2 at gm/Id 6.3
Xfold_n foldn pbias VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2.5 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48 $ 50 uA, 100 um2 at gm/Id 6.3
Xcasp_p stage1 pcas foldp VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ lvt keeps pcas off the rail at ss_cold
Xcasp_n mirror pcas foldn VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ lvt keeps pcas off the rail at ss_cold

* CASCODED MIRROR LOAD
Xcasn_n mirror ncas mirn VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ vdsat 0.1 V at ff_hot
Xcasn_p stage1 ncas mirp VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ vdsat 0.1 V at ff_hot
Xmir_n mirn mirror VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 70 um2, vdsat 0.27 V at ff_hot
Xmir_p mirp mirror VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 70 um2, vdsat 0.27 V at ff_hot

* OUTPUT STAGE
Xout_n OUT stage1 VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 1.7 mS at 110 uA
Xout_p OUT pbias VDD VDD sky130_fd_pr__pfet_01v8 w=88 l=2.5 nf=22 ad=12.76 as=13.92 pd=94.38 ps=103 $ 110 uA, 22 units

* COMPENSATION
* Rz is well above 1/gm of out_n on purpose. Its left-half-plane zero
* near 7 MHz gives back the phase of the mirror doublet and of the 10 pF loads.
Xnull stage1 comp VSS sky130_fd_pr__res_high_po w=1 l=9 $ about 3 kohm
Xmiller1 comp OUT sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 8.9 pF in six plates
Xmiller2 comp OUT sky130_fd_pr__cap_mim_m3_1 w=27 l=27
Xmiller3 comp OUT sky130_fd_pr__cap_mim_m3_1 w=27 l=27
Xmiller4 comp OUT sky130_fd_pr__cap_mim_m3_1 w=27 l=27
Xmiller5 comp OUT sky130_fd_pr__cap_mim_m3_1 w=27 l=27
Xmiller6 comp OUT sky130_fd_pr__cap_mim_m3_1 w=27 l=27
.ends
