.subckt pulldown VDD VSS EN OUT VMID TIA_OUT

* GATE DRIVE
XMinv_n EN_b EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate drive only, long for its leakage at ff and 125 C
XMinv_p EN_b EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate drive only, long for its leakage at ff and 125 C

* SWITCHES
* Each is 2.7 kohm with EN low and, with EN high, adds 0.65 fF and 0.04 nA to its pin, at ff_hot
* and 125 C in a run of this cell alone.
XMout OUT EN_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ OUT within 2 mV of VSS against A3's leakage
XMvmid VMID EN_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ VMID within 7 mV against A4's and the trim string's leakage, 2.1 uA at ff_hot
XMtia TIA_OUT EN_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ TIA_OUT within 16 mV while a 4 uA peak input flows on through Rf
.ends pulldown
