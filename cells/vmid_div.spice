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
* EN low opens the top switch and the lower half drains MID to VSS, so the filter wakes from the
* same empty state after any length of power-down. The bottom device is held on and only matches
* the top switch's resistance, so that both halves carry the same drop. The two move MID by
* -0.19 mV to +0.23 mV at the three corners from -40 C to 125 C.
XMEN_inv_n EN_b EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate drive only, long for its leakage at ff and 125 C
XMEN_inv_p EN_b EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate drive only, long for its leakage at ff and 125 C
XMEN_top top EN_b VDD VDD sky130_fd_pr__pfet_01v8 w=18 l=0.35 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16 $ 0.38 kohm at tt, 27 C; l 0.15 leaked 0.67 uA when off at ff_hot
XMEN_bottom bottom VDD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.39 kohm at tt, 27 C, always on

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

.ends vmid_div
