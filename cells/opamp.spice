.subckt opamp VDD VSS INP INN OUT IB

* BIAS FROM IB
Xbias_ref IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 10 uA unit of the NMOS sinks
Xtail tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=110 l=1 nf=10 ad=15.95 as=19.14 pd=112.9 ps=135.5 $ 55 uA at tt, so the cascodes keep 26 uA of the folding current
Xpbias_sink pbias IB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 5 uA into pbias diode
Xpcas_sink pcas IB VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=1 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ 4.5 uA into pcas diode, which keeps the cell within 230 uA
Xpbias_diode pbias pbias VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA unit of the PMOS sources
Xncas_source ncas pbias VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA into ncas diode
Xpcas_diode pcas pcas VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.6 l=2 nf=1 ad=0.46 as=0.46 pd=3.78 ps=3.78 $ weak diode, sets folding source vsd
Xncas_diode ncas ncas VSS VSS sky130_fd_pr__nfet_01v8 w=0.85 l=2.5 nf=1 ad=0.25 as=0.25 pd=2.28 ps=2.28 $ mirror's L; narrow enough for the mirror when cold, low enough for ncas_source when hot

* INPUT PAIR
Xin_p foldp INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=320 l=0.5 nf=32 ad=46.4 as=49.3 pd=329.3 ps=349.9 $ weak inversion for noise and tail headroom
Xin_n foldn INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=320 l=0.5 nf=32 ad=46.4 as=49.3 pd=329.3 ps=349.9 $ weak inversion for noise and tail headroom

* FOLDING SOURCES AND CASCODES
Xfold_p foldp pbias VDD VDD sky130_fd_pr__pfet_01v8 w=44 l=2.5 nf=10 ad=6.38 as=7.66 pd=46.9 ps=56.28 $ 53 uA, 11 units, 110 um2 at gm/Id 6.3
Xfold_n foldn pbias VDD VDD sky130_fd_pr__pfet_01v8 w=44 l=2.5 nf=10 ad=6.38 as=7.66 pd=46.9 ps=56.28 $ 53 uA, 11 units, 110 um2 at gm/Id 6.3
Xcasp_p stage1 pcas foldp VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ wide so that 26 uA leaves the folding source its vsd
Xcasp_n mirror pcas foldn VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ wide so that 26 uA leaves the folding source its vsd

* CASCODED MIRROR LOAD
Xcasn_n mirror ncas mirn VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ low vgs leaves ncas room under ncas_source
Xcasn_p stage1 ncas mirp VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ low vgs leaves ncas room under ncas_source
* The mirror is lvt for its flicker noise. As nfet_01v8 at the same size and current the kit
* gives it about 14 times more, which made the mirror half of the input noise at 100 kHz.
Xmir_n mirn mirror VSS VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=2.5 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ 60 um2, small gate so the doublet sits above the crossover
Xmir_p mirp mirror VSS VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=2.5 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ 60 um2, small gate so the doublet sits above the crossover

* OUTPUT STAGE
Xout_n OUT stage1 VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 1.7 mS at 110 uA
Xout_p OUT pbias VDD VDD sky130_fd_pr__pfet_01v8 w=88 l=2.5 nf=22 ad=12.76 as=13.92 pd=94.38 ps=103 $ 110 uA, 22 units

* COMPENSATION
* Rz is well above 1/gm of out_n on purpose. Its left-half-plane zero gives back the phase
* of the 10 pF loads, which A4 needs most since it runs on half the current.
Xnull stage1 comp VSS sky130_fd_pr__res_high_po w=1 l=9.5 $ about 3.2 kohm
Xmiller1 comp OUT sky130_fd_pr__cap_mim_m3_1 w=26.4 l=26.4 $ 4.2 pF in three plates
Xmiller2 comp OUT sky130_fd_pr__cap_mim_m3_1 w=26.4 l=26.4
Xmiller3 comp OUT sky130_fd_pr__cap_mim_m3_1 w=26.4 l=26.4
.ends
