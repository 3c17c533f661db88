[cs]
value = "600f"
unit = "F"
source = "a value written as text"
