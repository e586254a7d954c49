# Planted layouts of the own rule checks
# Boxes are [left, bottom, right, top] in nm. The tie of the latch-up cases is the box
# 0..1000 by 0..1000 with one contact, so a distance from it is measured from x = 1000.

[tie]
Activ = [[0, 0, 1000, 1000]]
pSD = [[-100, -100, 1100, 1100]]
Cont = [[420, 420, 580, 580]]

[[latchup]]
name = "tie_at_19995"
Activ = [[6000, 0, 20995, 1000]]
fails = false
says = "at 19.995 um from a tie"

[[latchup]]
name = "tie_at_20005"
Activ = [[6000, 0, 21005, 1000]]
fails = true
says = "at 20.005 um"

[[latchup]]
name = "strip_from_5_to_25"
Activ = [[6000, 0, 26000, 1000]]
fails = true
says = "at 25.000 um"

[[latchup]]
name = "corner_at_20000"
Activ = [[7000, 14000, 13000, 17000]]
fails = false
says = "at 20.000 um from a tie"

[[latchup]]
name = "corner_at_20004"
Activ = [[7000, 14000, 13000, 17005]]
fails = true
says = "at 20.004 um"

[[latchup]]
name = "n_well_covers_far_end"
Activ = [[6000, 0, 26000, 1000]]
NWell = [[20000, -1000, 28000, 2000]]
fails = false
says = "at 19.000 um from a tie"

[[latchup]]
name = "tie_without_contact"
tie_contact = false
Activ = [[2000, 0, 3000, 1000]]
Cont = [[2420, 420, 2580, 580]]
fails = true
says = "no contacted substrate tie"

[[latchup]]
name = "farther_area_left"
Activ = [[-16000, 0, -6000, 1000], [6000, 0, 11000, 1000]]
fails = false
says = "worst point (-16.000, 0.000) um at 16.000 um from a tie"

[[latchup]]
name = "farther_area_right"
Activ = [[-11000, 0, -6000, 1000], [6000, 0, 18000, 1000]]
fails = false
says = "at 17.000 um from a tie"

[[contacts]]
name = "square"
Cont = [[0, 0, 160, 160]]
fails = false
says = "1 squares, 0 bars"

[[contacts]]
name = "piece_70_by_160"
Cont = [[0, 0, 70, 160]]
fails = true
says = "contact of 70 by 160 nm"

[[contacts]]
name = "square_cut_in_two"
Cont = [[0, 0, 70, 160], [90, 0, 160, 160]]
fails = true
says = "contact of 70 by 160 nm"

[[contacts]]
name = "piece_125_and_15"
Cont = [[0, 0, 125, 160], [145, 0, 160, 160]]
fails = true
says = "contact of 15 by 160 nm"

[[contacts]]
name = "whole_bar"
Cont = [[0, 0, 160, 360]]
fails = false
says = "0 squares, 1 bars"

[[contacts]]
name = "square_of_165"
Cont = [[0, 0, 165, 165]]
fails = true
says = "contact of 165 by 165 nm"

[[contacts]]
name = "bar_of_340"
Cont = [[0, 0, 340, 160]]
fails = false
says = "0 squares, 1 bars"

[[contacts]]
name = "short_bar"
Cont = [[0, 0, 335, 160]]
fails = true
says = "under the 340 nm of CntB.a1"

[[contacts]]
name = "long_bar_cut_in_two"
Cont = [[0, 0, 160, 500], [0, 520, 160, 1020]]
fails = true
says = "CntB.b: contacts 0.020 um apart"

[[contacts]]
name = "l_shaped"
Cont = [[0, 0, 160, 360], [160, 0, 360, 160]]
fails = true
says = "Cont shape of 6 corners"

[[contacts]]
name = "squares_at_180"
Cont = [[0, 0, 160, 160], [340, 0, 500, 160]]
fails = false
says = "2 squares, 0 bars"

[[contacts]]
name = "squares_at_175"
Cont = [[0, 0, 160, 160], [335, 0, 495, 160]]
fails = true
says = "Cnt.b: contacts 0.175 um apart"

[[contacts]]
name = "bars_at_280"
Cont = [[0, 0, 160, 400], [440, 0, 600, 400]]
fails = false
says = "0 squares, 2 bars"

[[contacts]]
name = "bars_at_275"
Cont = [[0, 0, 160, 400], [435, 0, 595, 400]]
fails = true
says = "CntB.b: contacts 0.275 um apart"

[[contacts]]
name = "bar_and_square_at_220"
Cont = [[0, 0, 160, 400], [380, 0, 540, 160]]
fails = false
says = "1 squares, 1 bars"

[[contacts]]
name = "square_and_bar_at_215"
Cont = [[0, 0, 160, 160], [375, 0, 535, 400]]
fails = true
says = "CntB.b2: contacts 0.215 um apart"

# Each limit of the space beside a wide line, as the kit's layout rules give it.
# The tests draw a line just wider than width beside a line of the least width, over a
# run just above run, at space and 5 nm under it, in both orders, and the same pair at
# exactly the width and exactly the run, where the rule does not apply.
[[widespace]]
rule = "M1.e"
layer = "Metal1"
width = 300
run = 1000
space = 220
least_width = 160

[[widespace]]
rule = "M1.f"
layer = "Metal1"
width = 10000
run = 10000
space = 600
least_width = 160

[[widespace]]
rule = "Mn.e"
layer = "Metal2"
width = 390
run = 1000
space = 240
least_width = 200

[[widespace]]
rule = "Mn.f"
layer = "Metal2"
width = 10000
run = 10000
space = 600
least_width = 200

[[widespace]]
rule = "Mn.e"
layer = "Metal5"
width = 390
run = 1000
space = 240
least_width = 200

[[widespace]]
rule = "TM2.bR"
layer = "TopMetal2"
width = 5000
run = 50000
space = 5000
least_width = 2000
