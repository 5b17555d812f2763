# Two transistors with dummy fingers on n2 beside the left one
spacing 0.3

group left 1 1 M1
group cap 1 2 C1
group right 1 3 M2

route n1 metal1 0.5 left right
route n2 metal1 0.5 left right

dummy left n2 3
