.subckt empty C B E VSS
.ends
