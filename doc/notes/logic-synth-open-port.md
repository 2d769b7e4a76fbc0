# An open output port passed the synthesis check

read_slang ties an output left unconnected in an instance to x, so Yosys sees a driven net and
`check -assert` finds nothing. A bq_ctrl with the gain trim's pt output left open synthesized cleanly.
The same happened to a history entry of bq_lock that no total read.

Fix: `make synth` also fails on any x or z constant in the written netlist, and bq_lock keeps only the
fifteen past windows that its total reads. tests/test_logic.py plants both the open port and a latch.
