cell nand2
device MN0 n 1 flip
device MN1 n 3
device MP0 p 1
device MP1 p 3 flip
pin A 1
pin Y 2
pin B 3
