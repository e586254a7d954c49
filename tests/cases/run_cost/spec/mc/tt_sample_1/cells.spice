* run cost case: two wire resistors and no kit device
.subckt divider top bottom
R1 top mid 1k
R2 mid bottom 1k
.ends
