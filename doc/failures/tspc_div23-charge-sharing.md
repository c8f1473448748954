# tspc_div23: state flop flipped back while the clock was high

The first TSPC cell divided by 2 at 1.3 GHz but lost edges at 0.8 and 1.0 GHz (scratch deck, cell alone, tt). The waveforms showed the stage 1 node xq rising to about 0.87 V while clk was high, which discharged yq and flipped qb a quarter period after the edge.

The clock PMOS sat at the supply end of the stage 1 pull-up, with the logic transistors between it and xq. When qb fell after the edge, the parallel pull-up through qb turned on and the stack node, charged to vdd during the previous low phase, shared its charge into xq. Stage 3 had the same fault in the other direction: with the clock NMOS at the rail, qb drooped from 1.8 V to 1.6 V each low phase.

We moved the clock device next to the output node in stage 1 and stage 3 of every flop, so the logic stack is cut off from the dynamic node in the hold phase. The cell then divided by 2 and 3 at 0.8, 1.0 and 1.3 GHz.
