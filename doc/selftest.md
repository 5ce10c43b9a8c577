# Self-test run

The selftest bench runs the whole receiver through one self-test sequence, with the sequencer
(logic/seq.sv) simulated in Icarus inside ngspice through d_cosim. Each sequencer output reaches its pin
through an sg13g2_buf_2 on VDD. The tester drives clk10m, rst_n and start, and loads ATEST with 20 pF
and 10 kohm. The receiver starts receiving with the 2 GHz clock running, and the clock is held still
from 8 ns after the clk10m edge at which lo_en falls. tia_core is its extracted layout, and every other
block its schematic.

## Tester's view

Cycles are counted in clk10m rising edges from edge 0, the first edge at which start is high after it
was low at the edge before. The strobe of step k is high for the one cycle before edge 52 + 26 (k - 1),
and ATEST is read at that edge (clk10m through VDD/2), while the step's select is still held. Each
select rises at edge 26 + 26 (k - 1), so every input settles for 26 cycles (2.6 us) before it is read.
done rises at edge 236 and stays high until the next run is taken.

| step | input | node | read at edge | ATEST (V) | error (mV) |
|---|---|---|---|---|---|
| 1 | in0 | OUTIP | 52 | 0.2848 | 0.005 |
| 2 | in1 | OUTIN | 78 | 0.2848 | 0.005 |
| 3 | in2 | OUTQP | 104 | 0.2848 | 0.005 |
| 4 | in3 | OUTQN | 130 | 0.2848 | 0.005 |
| 5 | in4 | VCM | 156 | 0.2951 | 0.005 |
| 6 | in5 | vref_n | 182 | 0.2569 | 0.005 |
| 7 | in6 | vref_p | 208 | 0.6160 | 0.004 |
| 8 | in7 | vbias (tia_core) | 234 | 0.6399 | 0.004 |

The error is the ATEST reading less the selected node's own voltage at the same instant. The four TIA
outputs read alike because tst shorts each TIA's inputs, so they sit at their common mode. The run has no
mismatch, so the buffer's offset is not in these errors; the row buffer_error holds it at every corner.

Each select shares the charge held on the mux output and the buffer input with the node it selects:
vref_p is pulled by 179 mV, OUTIP (the first select, after the mux output was left open) by 65 mV and
vref_n by 14 mV. Every node is back within 0.01 mV of its final value 0.61 us after its select, and
from 1 us after each select the reading error stays below 0.01 mV.

The figures come from `signoff sim signoff/humiq.toml selftest --corner tt -j 1` on 2026-12-22, which
gave the same figures in three runs of 5.9 to 7.3 CPU-minutes on an 8-core machine with other
simulations beside them.
