* resistor_array without the net N1
.subckt resistor_array A B N2 N3 VSS
XR1 A N2 VSS rppd w=0.5u l=10u b=0 m=1
XR3 N2 N3 VSS rppd w=0.5u l=10u b=0 m=1
XR4 B N3 VSS rppd w=0.5u l=10u b=0 m=1
.ends
