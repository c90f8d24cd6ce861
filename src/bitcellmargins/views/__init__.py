"""Hand-over views of the 16x16 macro (issue 11): LEF from the layout (lef),
behavioural Verilog (verilog), Liberty characterised in ngspice (liberty), and
the transistor-level macro runs they are checked against (macrosim)."""
