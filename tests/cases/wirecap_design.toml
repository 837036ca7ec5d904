# One cell with two pairs for the wire-capacitance check
kit = "sky130"

[cell.tolerance]
ports = ["a", "b", "c", "d", "e", "g", "h", "vss"]
pairs = [["a", "b"], ["e", "a"]]

[cell.unpaired]
ports = ["a", "b", "vss"]
