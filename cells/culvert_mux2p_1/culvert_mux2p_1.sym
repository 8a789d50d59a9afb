# Output and restoring inverters sharing their rail column, an empty gate column, the pass devices
# A1 | S | N | S_N | A0 under the restorer, an empty gate column and the select inverter.
# Gate column 7 carries S on the NMOS band and NB on the PMOS band.
cell culvert_mux2p_1
device MN5 n 1 flip
device MP5 p 1 flip
device MN3 n 3
device MP3 p 3
device MN2 n 7
device MP4 p 7 flip
device MN1 n 9 flip
device MN0 n 13
device MP0 p 13
pin X 0
pin A1 6
pin A0 10
pin S 13
