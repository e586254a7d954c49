* resistor_array of a model that no library holds
.subckt resistor_array A B N1 N2 N3 VSS
XR1 A N1 VSS rnokit w=0.5u l=10u b=0
XR2 N2 N1 VSS rnokit w=0.5u l=10u b=0
XR3 N2 N3 VSS rnokit w=0.5u l=10u b=0
XR4 B N3 VSS rnokit w=0.5u l=10u b=0
.ends
