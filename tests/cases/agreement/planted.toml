# planted agreement cases, drawn by studies/qa/agreement.py into @FOLDER@ with the abutment rows of aon33
name = "agreement_planted"
context = "located"
gds = ["@FOLDER@/*.gds"]
lef = ["@FOLDER@/*.lef"]
rules = "tech/rules.toml"
grid = 0.005
boundary = [235, 4]

[[site]]
name = "planted_site"
width = 0.48
height = 6.0

[[layer]]
name = "li1"
drawing = [[67, 20]]
pin = [[67, 16]]
label = [[67, 5]]
metal = true

[[layer]]
name = "met1"
drawing = [[68, 20]]
pin = [[68, 16]]
label = [[68, 5]]
metal = true

[[layer]]
name = "met2"
drawing = [[69, 20]]
pin = [[69, 16]]
label = [[69, 5]]
metal = true

[[layer]]
name = "mcon"
drawing = [[67, 44]]

[[layer]]
name = "via"
drawing = [[68, 44]]

[[layer]]
name = "nwell"
drawing = [[64, 20]]
pin = [[64, 16]]
label = [[64, 5]]

[[abutment]]
layer = "nwell"
bands = true
purposes = [[64, 20]]
width = "nwell.1"
spacing = "nwell.8"

[[abutment]]
layer = "hvi"
bands = true
purposes = [[75, 20]]
width = "hvi.1"
spacing = "hvi.2a"

[[abutment]]
layer = "hvntm"
bands = true
purposes = [[125, 20]]
width = "hvntm.1"
spacing = "hvntm.2"

[[abutment]]
layer = "nsdm"
bands = true
purposes = [[93, 44]]
width = "nsdm.2"
spacing = "nsdm.1"

[[abutment]]
layer = "psdm"
bands = true
purposes = [[94, 20]]
width = "psdm.2"
spacing = "psdm.1"

[[abutment]]
layer = "diff"
purposes = [[65, 20], [65, 44]]
width = "difftap.1"
spacing = "difftap.3"

[[abutment]]
layer = "diff"
purposes = [[65, 20]]
width = "difftap.14"
spacing = "difftap.15a"

[[abutment]]
layer = "poly"
purposes = [[66, 20]]
width = "poly.1a"
spacing = "poly.2"

[[abutment]]
layer = "npc"
bands = true
purposes = [[95, 20]]
width = "npc.1"
spacing = "npc.2"

[[abutment]]
layer = "licon1"
purposes = [[66, 44]]
width = "licon.1"
spacing = "licon.2"

[[abutment]]
layer = "li1"
purposes = [[67, 20], [67, 16]]
width = "li.1"
spacing = "li.3"

[[abutment]]
layer = "mcon"
purposes = [[67, 44]]
width = "ct.1"
spacing = "ct.2"

[[abutment]]
layer = "met1"
purposes = [[68, 20], [68, 16]]
width = "m1.1"
spacing = "m1.2"

[[abutment]]
layer = "via"
purposes = [[68, 44]]
width = "via.1a"
spacing = "via.2"

[[abutment]]
layer = "met2"
purposes = [[69, 20], [69, 16]]
width = "m2.1"
spacing = "m2.2"
