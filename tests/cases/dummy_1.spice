* ---------------------------------------------------------------------------
* dummy_1.spice  ideal inverter with known pin charge and leakage
* ---------------------------------------------------------------------------
* The hand values: input capacitance 2 fF, supply resistor 1 Gohm, no delay.
.subckt {{cell}} A VGND VNB VPB VPWR Y lnmos={{lnmos}}
cpin A VGND 2f
rleak VPWR VGND 1e9
bout Y VGND v=v(VPWR,VGND)-v(A,VGND)
.ends
