# The input inverter is flipped so that its source shares column 2 with the output stage.
cell culvert_buf_4
device MN0 n 1 flip
device MP0 p 1 flip
device MN1 n 3
device MP1 p 3
pin A 1
pin X 8
