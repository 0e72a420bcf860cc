* behavioural slicer
.subckt rx_slicer vdd vss inp inn refp refn clk q qb

* track the net input for a few picoseconds after the clock edge
Bclock clocked vss V = 0.5+0.5*tanh(60*(v(clk)-0.35))
Rdel clocked delayed 1k
Cdel delayed vss 12f
Bpulse pulse vss V = v(clocked)*(0.5-0.5*tanh(40*(v(delayed)-0.5)))
Bnet net vss V = (v(inp)-v(inn))-(v(refp)-v(refn))
Btrack vss hold I = 5m*v(pulse)*(v(net)-v(hold))
Chold hold vss 5f
Rleak hold vss 1e12
Bq q vss V = v(vdd)*(0.5+0.5*tanh(1000*v(hold)))
Bqb qb vss V = v(vdd)*(0.5-0.5*tanh(1000*v(hold)))
.ends rx_slicer
