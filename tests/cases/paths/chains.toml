# Chains that the paths check times with OpenSTA and with ngspice at every corner. A stage is
# "CELL PIN" with its side inputs as PIN=0 or PIN=1; the netlists tie them to constants. Every
# internal net carries wire_ff (or, where wire_ff is a list, its own entry of it, in order) and the
# last net end_ff. slew_ns is the input transition (20-80%).

[[chain]]
name = "c01"
slew_ns = 0.1
wire_ff = 3
end_ff = 5
stages = ["inv_8 A", "o21ai_2 A1 A2=0 B1=1", "buf_1 A", "nand2_1 A B=1"]

[[chain]]
name = "c02"
slew_ns = 0.1
wire_ff = 2
end_ff = 10
stages = ["nand2_1 B A=1", "inv_8 A", "o21ai_2 A2 A1=0 B1=1", "buf_1 A", "inv_8 A"]

[[chain]]
name = "c03"
slew_ns = 0.05
wire_ff = 4
end_ff = 3
stages = ["buf_1 A", "o21ai_2 B1 A1=0 A2=1", "nand2_1 A B=1", "inv_8 A", "o21ai_2 B1 A1=1 A2=0", "buf_1 A"]

[[chain]]
name = "c04"
slew_ns = 0.2
wire_ff = 3
end_ff = 20
stages = ["o21ai_2 B1 A1=1 A2=1", "inv_8 A", "nand2_1 B A=1", "buf_1 A", "o21ai_2 A1 A2=0 B1=1", "inv_8 A",
          "nand2_1 A B=1"]

[[chain]]
name = "c05"
slew_ns = 0.1
wire_ff = 5
end_ff = 5
stages = ["inv_8 A", "inv_8 A", "buf_1 A", "buf_1 A", "nand2_1 A B=1", "o21ai_2 A2 A1=0 B1=1",
          "o21ai_2 B1 A1=1 A2=1", "inv_8 A"]

[[chain]]
name = "c06"
slew_ns = 0.3
wire_ff = 5
end_ff = 5
stages = ["o21ai_2 A1 A2=0 B1=1", "o21ai_2 A2 A1=0 B1=1", "o21ai_2 B1 A1=0 A2=1", "o21ai_2 B1 A1=1 A2=0"]

[[chain]]
name = "c07"
slew_ns = 0.1
wire_ff = 6
end_ff = 2
stages = ["nand2_1 A B=1", "nand2_1 B A=1", "inv_8 A", "buf_1 A", "o21ai_2 B1 A1=1 A2=0"]

[[chain]]
name = "c08"
slew_ns = 0.05
wire_ff = 1
end_ff = 8
stages = ["buf_1 A", "inv_8 A", "o21ai_2 A1 A2=0 B1=1", "nand2_1 B A=1", "o21ai_2 B1 A1=1 A2=1", "buf_1 A"]

# Nets loaded by gate pins. A fan-out entry hangs `count` gates (a stage string each) on the output
# net of stage `net`, beside the chain's own next stage, with load_ff behind each gate's output. The
# gates' input pins are the net's load in OpenSTA (their written pin capacitance) and in ngspice.

# buf_1 driving four inv_8 inputs, each inv_8 into 20 fF, and nothing else on the net
[[chain]]
name = "f01"
slew_ns = 0.1
wire_ff = 0
end_ff = 0
stages = ["buf_1 A"]
fanout = [{ net = 1, gate = "inv_8 A", count = 4, load_ff = 20 }]

# The same net with the four inv_8 unloaded
[[chain]]
name = "f02"
slew_ns = 0.1
wire_ff = 0
end_ff = 0
stages = ["buf_1 A"]
fanout = [{ net = 1, gate = "inv_8 A", count = 4, load_ff = 0 }]

# Four nand2_1 A (B = 1) and four o21ai_2 B1 (A1 = 1, A2 = 0), 5 fF behind each
[[chain]]
name = "f03"
slew_ns = 0.1
wire_ff = 0
end_ff = 0
stages = ["buf_1 A"]
fanout = [{ net = 1, gate = "nand2_1 A B=1", count = 4, load_ff = 5 },
          { net = 1, gate = "o21ai_2 B1 A1=1 A2=0", count = 4, load_ff = 5 }]

# f01 with 5 fF on the port
[[chain]]
name = "f04"
slew_ns = 0.1
wire_ff = 0
end_ff = 5
stages = ["buf_1 A"]
fanout = [{ net = 1, gate = "inv_8 A", count = 4, load_ff = 20 }]

# f04 with one further inv_8 stage on the path, into 20 fF: 5 fF and three inv_8 inputs on the
# internal net, one of them on the path (with four, buf_1's output transition at ff_100C_1v20 lies past
# the inv_8 table's 1.5 ns)
[[chain]]
name = "f05"
slew_ns = 0.1
wire_ff = 5
end_ff = 20
stages = ["buf_1 A", "inv_8 A"]
fanout = [{ net = 1, gate = "inv_8 A", count = 2, load_ff = 20 }]

# Fan-out in the middle of a chain and at its end, on every kind of input pin
[[chain]]
name = "f06"
slew_ns = 0.2
wire_ff = 2
end_ff = 0
stages = ["nand2_1 A B=1", "inv_8 A", "o21ai_2 B1 A1=1 A2=0", "buf_1 A"]
fanout = [{ net = 1, gate = "o21ai_2 A1 A2=0 B1=1", count = 2, load_ff = 3 },
          { net = 3, gate = "inv_8 A", count = 2, load_ff = 10 },
          { net = 4, gate = "nand2_1 B A=1", count = 3, load_ff = 2 },
          { net = 4, gate = "o21ai_2 A2 A1=0 B1=1", count = 1, load_ff = 2 }]

# Receivers' Miller charge (the cases of the issue "Repair again: timed paths through nets of gate
# pins"). A further stage after a net of gate pins: three open inv_8 and the path's own inv_8
[[chain]]
name = "f07"
slew_ns = 0.1
wire_ff = 0
end_ff = 20
stages = ["buf_1 A", "inv_8 A"]
fanout = [{ net = 1, gate = "inv_8 A", count = 3, load_ff = 0 }]

# Eight stages with 10 fF on inv_8's output only and 50 fF at the end
[[chain]]
name = "f08"
slew_ns = 0.1
wire_ff = [0, 10, 0, 0, 0, 0, 0]
end_ff = 50
stages = ["buf_1 A", "inv_8 A", "nand2_1 A B=1", "o21ai_2 A1 A2=0 B1=1", "nand2_1 B A=1",
          "o21ai_2 B1 A1=1 A2=0", "o21ai_2 A2 A1=0 B1=1", "inv_8 A"]

# Four buf_1 in a row, each net also carrying seven buf_1 A with 2 fF behind each
[[chain]]
name = "f09"
slew_ns = 0.1
wire_ff = 0
end_ff = 0
stages = ["buf_1 A", "buf_1 A", "buf_1 A", "buf_1 A"]
fanout = [{ net = 1, gate = "buf_1 A", count = 7, load_ff = 2 },
          { net = 2, gate = "buf_1 A", count = 7, load_ff = 2 },
          { net = 3, gate = "buf_1 A", count = 7, load_ff = 2 },
          { net = 4, gate = "buf_1 A", count = 7, load_ff = 2 }]

# Loaded receivers at the path's end: four inv_8 with 100 fF behind each
[[chain]]
name = "f10"
slew_ns = 0.1
wire_ff = 0
end_ff = 0
stages = ["buf_1 A"]
fanout = [{ net = 1, gate = "inv_8 A", count = 4, load_ff = 100 }]

# The same with 300 fF behind each
[[chain]]
name = "f11"
slew_ns = 0.1
wire_ff = 0
end_ff = 0
stages = ["buf_1 A"]
fanout = [{ net = 1, gate = "inv_8 A", count = 4, load_ff = 300 }]

# A strong driver: inv_8 into four inv_8, 20 fF behind each
[[chain]]
name = "f12"
slew_ns = 0.1
wire_ff = 0
end_ff = 0
stages = ["inv_8 A"]
fanout = [{ net = 1, gate = "inv_8 A", count = 4, load_ff = 20 }]

# nand2_1 A at 0.5 ns into four inv_8 with 100 fF behind each
[[chain]]
name = "f13"
slew_ns = 0.5
wire_ff = 0
end_ff = 0
stages = ["nand2_1 A B=1"]
fanout = [{ net = 1, gate = "inv_8 A", count = 4, load_ff = 100 }]

# Three inv_8 with 100 fF behind each and the path's inv_8 stage into 20 fF
[[chain]]
name = "f14"
slew_ns = 0.1
wire_ff = 0
end_ff = 20
stages = ["buf_1 A", "inv_8 A"]
fanout = [{ net = 1, gate = "inv_8 A", count = 3, load_ff = 100 }]
