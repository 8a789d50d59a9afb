cell culvert_tap
kind tap
sites 3
