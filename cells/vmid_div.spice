.subckt vmid_div VDD VSS EN MID

* DIVIDER
* Units are listed in array order, dummy A B B A A B B A dummy, with A the upper half and B the lower.
Xdummy_left VSS VSS VSS sky130_fd_pr__res_high_po w=0.69 l=105.05 $ edge dummy, same unit
XRup_1 top up_1 VSS sky130_fd_pr__res_high_po w=0.69 l=105.05 $ 50 kohm unit, 4 a half for 4.5 uA
XRdn_1 MID dn_1 VSS sky130_fd_pr__res_high_po w=0.69 l=105.05 $ 50 kohm unit, 4 a half for 4.5 uA
XRdn_2 dn_1 dn_2 VSS sky130_fd_pr__res_high_po w=0.69 l=105.05 $ 50 kohm unit, 4 a half for 4.5 uA
XRup_2 up_1 up_2 VSS sky130_fd_pr__res_high_po w=0.69 l=105.05 $ 50 kohm unit, 4 a half for 4.5 uA
XRup_3 up_2 up_3 VSS sky130_fd_pr__res_high_po w=0.69 l=105.05 $ 50 kohm unit, 4 a half for 4.5 uA
XRdn_3 dn_2 dn_3 VSS sky130_fd_pr__res_high_po w=0.69 l=105.05 $ 50 kohm unit, 4 a half for 4.5 uA
XRdn_4 dn_3 bottom VSS sky130_fd_pr__res_high_po w=0.69 l=105.05 $ 50 kohm unit, 4 a half for 4.5 uA
XRup_4 up_3 MID VSS sky130_fd_pr__res_high_po w=0.69 l=105.05 $ 50 kohm unit, 4 a half for 4.5 uA
Xdummy_right VSS VSS VSS sky130_fd_pr__res_high_po w=0.69 l=105.05 $ edge dummy, same unit

* POWER-DOWN
* One switch at each end, so that their resistances, each under 0.2% of a half, load both halves alike.
XMEN_inv_n EN_b EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate drive only
XMEN_inv_p EN_b EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate drive only
XMEN_top top EN_b VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 0.3 kohm
XMEN_bottom bottom EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 0.3 kohm

* FILTER CAPACITOR
* Sixteen 1.8 pF plates keep the pole under 80 kHz even with res and cap low at -40 C.
XCmid_1 MID VSS sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85 $ 1.8 pF, kit limit 30 um a side
XCmid_2 MID VSS sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85 $ 1.8 pF, kit limit 30 um a side
XCmid_3 MID VSS sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85 $ 1.8 pF, kit limit 30 um a side
XCmid_4 MID VSS sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85 $ 1.8 pF, kit limit 30 um a side
XCmid_5 MID VSS sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85 $ 1.8 pF, kit limit 30 um a side
XCmid_6 MID VSS sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85 $ 1.8 pF, kit limit 30 um a side
XCmid_7 MID VSS sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85 $ 1.8 pF, kit limit 30 um a side
XCmid_8 MID VSS sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85 $ 1.8 pF, kit limit 30 um a side
XCmid_9 MID VSS sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85 $ 1.8 pF, kit limit 30 um a side
XCmid_10 MID VSS sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85 $ 1.8 pF, kit limit 30 um a side
XCmid_11 MID VSS sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85 $ 1.8 pF, kit limit 30 um a side
XCmid_12 MID VSS sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85 $ 1.8 pF, kit limit 30 um a side
XCmid_13 MID VSS sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85 $ 1.8 pF, kit limit 30 um a side
XCmid_14 MID VSS sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85 $ 1.8 pF, kit limit 30 um a side
XCmid_15 MID VSS sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85 $ 1.8 pF, kit limit 30 um a side
XCmid_16 MID VSS sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85 $ 1.8 pF, kit limit 30 um a side

* WIRE LOADS
Cw_mid MID VSS 10f $ wire

.ends vmid_div
