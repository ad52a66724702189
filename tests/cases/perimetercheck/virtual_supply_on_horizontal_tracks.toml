# aon33 with a virtual supply layer whose tracks are horizontal alone
name = "aon33"
context = "located"
gds = ["build/gds/aon33__*.gds"]
lef = ["build/lef/aon33__*.lef"]
rules = "tech/rules.toml"
grid = 0.005
boundary = [235, 4]

[[site]]
name = "aon33_site"
width = 0.48
height = 4.07

[[layer]]
name = "li1"
drawing = [[67, 20]]
pin = [[67, 16]]
label = [[67, 5]]
metal = true

# signal pins are vertical met1 bars centred on met2 tracks
[[layer]]
name = "met1"
drawing = [[68, 20]]
pin = [[68, 16]]
label = [[68, 5]]
metal = true
tracks_x = { offset = 0.24, pitch = 0.48 }
tracks_y = { offset = 0.185, pitch = 0.37 }

[[layer]]
name = "met2"
drawing = [[69, 20]]
pin = [[69, 16]]
label = [[69, 5]]
metal = true
tracks_y = { offset = 0.185, pitch = 0.37 }
virtual_supply = true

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

[[layer]]
name = "pwell"
pin = [[122, 16]]
label = [[64, 59]]

# nwell that holds thick-oxide devices keeps Magic's 2.0 um spacing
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

# diffusion and tap merged, as the KLayout deck's difftap
[[abutment]]
layer = "diff"
purposes = [[65, 20], [65, 44]]
width = "difftap.1"
spacing = "difftap.3"

# thick-oxide diffusion alone keeps the MV diffusion spacing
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

# cuts are drawn at their exact size, which stands as the width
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
