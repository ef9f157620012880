# A list of 9 values (codes 0..8; out_of_window_high's file before R21). Expected: exit 2, no code.
# A list holds exactly 16 values (codes 0..15); before R21 the command read it as codes 0..8 and
# rejected the part (OutOfWindow, R_mid = 6.1261). Codes measured in part go in a table.
part = "window-high"
measured = [5.0, 5.1, 5.2, 5.3, 5.4, 5.5, 5.6, 5.7, 6.1261]
