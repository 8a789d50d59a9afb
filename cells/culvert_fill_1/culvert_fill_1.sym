cell culvert_fill_1
kind fill
sites 1
