# A 16 x 4 core where group a sits just past the bound of half a pitch across, and the same
# core with one unit of a moved, which brings it inside. Rows are listed top first.
#
# Hand calculation, with the pitch of 4.32 um by 4.2 um of a 2.6 um unit and the centre at
# column 1.5, row 7.5. Group a has 14 units in column 1 (rows 1 to 14) and one more in row 7.
#   past:   the odd unit in column 0, columns 14/15, dx = (14/15 - 3/2) x 4.32 = -2.448 um,
#           which is 0.288 um past the bound of 2.16 um
#   within: the odd unit in column 2, columns 16/15, dx = (16/15 - 3/2) x 4.32 = -1.872 um
#   both:   rows (105 + 7)/15, dy = (112/15 - 15/2) x 4.2 = -0.14 um

unit_um = 2.6
bound_um = [2.16, 2.1]
past = ["bbbb", "babb", "babb", "babb", "babb", "babb", "babb", "babb",
        "aabb", "babb", "babb", "babb", "babb", "babb", "babb", "bbb."]
within = ["bbbb", "babb", "babb", "babb", "babb", "babb", "babb", "babb",
          "baab", "babb", "babb", "babb", "babb", "babb", "babb", "bbb."]

[groups.a]
units = 15
top = "T"
bottom = "A"

[groups.b]
units = 48
top = "T"
bottom = "B"

[expected_um]
past_a = [-2.448, -0.14]
within_a = [-1.872, -0.14]
