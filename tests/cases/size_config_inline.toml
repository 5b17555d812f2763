cell = [{name = "amp", layout = "mag/amp.mag"}]

[library]
cells = ["amp"]
