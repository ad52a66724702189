[[rule]]
name = "li.1"
kind = "width"
layers = ["li1"
minimum = 0.17
