name = "garbled"
gds = ["build/gds/aon33__*.gds"
lef = ["build/lef/aon33__*.lef"]
