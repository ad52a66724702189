# aon33 as built by make views
name = "aon33"
context = "located"
gds = ["tests/cases/perimetercheck/absent/*.gds"]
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
