[cs]
value = 6.0e-13
unit = "F
source = "a quote left open"
