# Data inverter, left enable inverter, a diffusion gap, the two stacks around Z, right enable inverter.
# The enable columns 7 and 13 are split: TE_L or TE_R on the NMOS band, TE_B on the PMOS band.
cell culvert_ebufn_4
device MN0 n 1 flip
device MP0 p 1 flip
device MN1 n 3
device MP1 p 3
device MN2 n 7
device MP2 p 7
device MN3 n 9
device MP3 p 9
device MN4 n 11 flip
device MP4 p 11 flip
device MN5 n 13 flip
device MP5 p 13 flip
device MN6 n 15
device MP6 p 15
pin A 1
pin TE_B 5
pin Z 10
