title = "buffer for the tests"
kind = "row"

[[pin]]
name = "A"
direction = "input"
role = "data"

[[pin]]
name = "Y"
direction = "output"
role = "output"

[[pin]]
name = "VDD"
direction = "inout"
role = "power"

[[pin]]
name = "VSS"
direction = "inout"
role = "ground"

[logic]
function = { Y = "A" }

[[arc]]
pin = "Y"
kind = "combinational"
senses = { A = "positive_unate" }
rise = ["A=0", "A=1"]
fall = ["A=1", "A=0"]

[characterisation]
tour = ["A=0", "A=1", "A=0"]
state = [
    { when = "!A", path = ["A=0"] },
    { when = "A", path = ["A=1"] },
]

[verilog]
body = '''
  buf drive (Y, A);
'''

[stand_in]
cell = "sg13g2_buf_1"
pins = { A = "A", Y = "X" }

[datasheet]
structure = "osh_testbuf is two inverters in series."
function = ["Y follows A."]
