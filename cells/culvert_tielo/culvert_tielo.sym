cell culvert_tielo
device MP0 p 1 flip
device MN0 n 1 flip
device MP1 p 3
device MN1 n 3
pin L_LO 4
