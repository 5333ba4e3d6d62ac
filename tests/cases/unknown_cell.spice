* Deck with an instance of a cell that no netlist defines
x1 a b nosuchcell
r1 a 0 1k
.end
