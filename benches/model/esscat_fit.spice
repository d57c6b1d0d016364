* The fitted Verilog-A model on the pins of the esscat cell, so the TIA fixture takes it unchanged.
.subckt esscat sense drive outp outn range vdd vss
n1 sense drive outp outn range vdd vss esscat_fit
.ends esscat
