# A 4 x 4 core of 2.6 um units with two groups on one top plate, placed off centre on purpose.
# Rows are listed top first, and "." is a dummy.
#
# Hand calculation. The pitch is 4.32 um by 4.2 um: the Metal5 plate is 2.6 + 2 x 0.6 = 3.8 um,
# the TopMetal1 pad 2.52 um, and a pad plus its 1.64 um space is 4.16 um, which rounds up to
# 9 x 0.48 = 4.32 um across and 10 x 0.42 = 4.2 um up. The centre is at column 1.5, row 1.5.
#
# a sits at (row, column) = (2, 1), (1, 1), (1, 2), counted from the bottom left.
#   columns (1 + 1 + 2) / 3 = 4/3, so dx = (4/3 - 3/2) x 4.32 = -0.72 um
#   rows    (2 + 1 + 1) / 3 = 4/3, so dy = (4/3 - 3/2) x 4.2  = -0.70 um
# b takes the other 12 places. All 16 places add up to 24 in columns and 24 in rows. Take away a
# (4 and 4) and the dummy at (0, 3) (3 and 0):
#   columns 17 / 12, so dx = (17/12 - 3/2) x 4.32 = -0.36 um
#   rows    20 / 12, so dy = (20/12 - 3/2) x 4.2  = +0.70 um

unit_um = 2.6
pitch_um = [4.32, 4.2]
rows = ["bbbb", "babb", "baab", "bbb."]

[groups.a]
units = 3
top = "T"
bottom = "A"

[groups.b]
units = 12
top = "T"
bottom = "B"

[expected_um]
a = [-0.72, -0.70]
b = [-0.36, 0.70]
