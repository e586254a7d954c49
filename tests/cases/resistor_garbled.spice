* resistor_array, cut short in an element
.subckt resistor_array A B N1 N2 N3 VSS
X0 A N1__label4xt1 VSS rppd l=10u w=0.5u b=0 postsim=1
Rw0 B B__label3xt0 24.3232
Rw7 N1 N1__label4xn0
.ends resistor_array
