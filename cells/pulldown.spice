.subckt pulldown VDD VSS EN OUT VMID TIA_OUT

* GATE DRIVE
XMinv_n EN_b EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate drive only
XMinv_p EN_b EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate drive only

* SWITCHES
* Long and narrow, because with the bias off nothing fights them, and each pin must see under
* 20 fF and 1 nA from its switch at 125 C.
XMout OUT EN_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds OUT and its 10 pF
XMvmid VMID EN_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds VMID
XMtia TIA_OUT EN_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds TIA_OUT
.ends pulldown
