.subckt vmid VDD VSS EN VMID IB
xdiv VDD VSS EN MID vmid_div
xbuf VDD VSS MID VMID VMID IB opamp
cw_mid MID VSS 10f    $ wire
.ends vmid
