[mirror]
cell = body_mirror_pmos
m = = 4
