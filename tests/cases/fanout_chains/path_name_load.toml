transitions_ns = [0.05, 0.5]

[[chain]]
name = "inv_1_fanout_two"
cell = "sg13g2_inv_1"
pin = "A"
stages = 2
held = {}
receiver = "sg13g2_inv_1"
receiver_pin = "A"
receiver_held = {}
receivers = 1
wire_ff = 1.5

[[chain]]
name = "sg13g2_inv_1_A_into_5"
cell = "sg13g2_nand3_1"
pin = "C"
stages = 2
held = { A = 1, B = 1 }
receiver = "sg13g2_nand3_1"
receiver_pin = "B"
receiver_held = { A = 0, C = 1 }
receivers = 2
wire_ff = 0.0
