name = "wrong_unit"
cr = "90 V"
cs = "90 fF"
range = "4 %"
cp = "100 fF"
c_trim = "340 fF"
trim_ratio = "1 %"
vdd = "3.3 V"
vdd_tolerance = "10 %"
temp_min = "-40 C"
temp_max = "125 C"
clock = "100 kHz"
