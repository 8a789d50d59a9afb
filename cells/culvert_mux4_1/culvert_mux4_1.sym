# S0 inverter, the A0/A1 and A2/A3 stacks, S1 inverter, the S1 transmission gates and the output inverter.
# A stack is rail | data | x | select | LOW | select | x | data | rail, and the two stacks and both inverters
# share their rail columns. Gate columns 5, 7, 13, 15, 23 and 25 are split: one select net on each band.
cell culvert_mux4_1
device MN1 n 1 flip
device MP1 p 1 flip
device MN3 n 3
device MP3 p 3
device MN2 n 5
device MP2 p 5
device MN5 n 7 flip
device MP5 p 7 flip
device MN4 n 9 flip
device MP4 p 9 flip
device MN9 n 11
device MP9 p 11
device MN8 n 13
device MP8 p 13
device MN11 n 15 flip
device MP11 p 15 flip
device MN10 n 17 flip
device MP10 p 17 flip
device MN0 n 19
device MP0 p 19
device MN6 n 23
device MP6 p 23
device MN7 n 25 flip
device MP7 p 25 flip
device MN12 n 29
device MP12 p 29
pin S0 1
pin A0 3
pin A1 9
pin A2 11
pin A3 17
pin S1 19
pin X 30
# Poly and Metal1 alone leave a select net or LOW unrouted at 29 to 41 columns. Metal2 is kept to the two
# top tracks, so that a block router reaches every pin from below on its Metal2 track.
metal2 9 10
# NMOS contacts on track 2 only leave track 3 free in those columns. Each of these five lines is
# needed: without any one of them the router gives up.
contacts 6 n 2
contacts 18 n 2
contacts 22 n 2
contacts 26 n 2
contacts 28 n 2
