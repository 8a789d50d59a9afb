cell culvert_fill_4
kind fill
sites 4
