cell culvert_tiehi
device MN0 n 1 flip
device MP0 p 1 flip
device MN1 n 3
device MP1 p 3
pin L_HI 4
