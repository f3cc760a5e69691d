* vco netlist whose varactor port has no bias resistor from vtune
.subckt vco vdd vss tankp tankn vtune b0 b1 b2 ibias vvar en
XRGP gatep vvarg vss rppd w=1u l=30.4u m=1 b=0
XCCP tankp chanp cap_cmim w=21.6u l=21.6u m=1
.ends
