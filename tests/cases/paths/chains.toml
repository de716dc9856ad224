# Chains that the paths check times with OpenSTA and with ngspice at every corner. A stage is
# "CELL PIN" with its side inputs as PIN=0 or PIN=1; the netlists tie them to constants. Every
# internal net carries wire_ff and the last net end_ff. slew_ns is the input transition (20-80%).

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
