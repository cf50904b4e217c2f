name = "garbled"
cr = "90 fF
cs = "90 fF"
