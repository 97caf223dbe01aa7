* ---------------------------------------------------------------------------
* dummy_1.spice  ideal inverter with known pin charge and leakage
* ---------------------------------------------------------------------------
* The hand values: input capacitance 2 fF, no delay, and a supply conductance of
* 1 nS with A low and 3 nS with A high, so each input state leaks its own current.
.subckt {{cell}} A VGND VNB VPB VPWR Y lnmos={{lnmos}}
cpin A VGND 2f
bleak VPWR VGND i=1e-9*v(VPWR,VGND)+2e-9*v(A,VGND)
bout Y VGND v=v(VPWR,VGND)-v(A,VGND)
.ends
