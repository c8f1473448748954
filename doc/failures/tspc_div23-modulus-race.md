# tspc_div23: modulus output moved inside cell 1's sampling phase

The first TSPC cell changed mo on the rising edge of its clock, as a plain edge-triggered version of the 2/3 cell would. Reading circuits/cml_div23.sp showed that cell 1 forms mop from op and mi in a latch that is transparent while its input clock is low, starting half a VCO period after op rises. Cell 2 is clocked by op through cml2cmos, so its mo moved about 250 to 300 ps after op rose (converter plus flop, estimated), which is inside that latch phase at 1.6 GHz (312 ps). A late mi there would give a runt pulse on mop, and so a short div period. This was found by reading the timing and was not simulated.

We changed the cell so that mo (and the swallow flag s) change on the falling clock edge, while op is low, and the state flop samples p one clock later on a rising edge. A cycle model of the three cells and the extension (scratch Python) then gave every period right for random ratios 4 to 15, provided the ratio settles within one VCO period of the div edge. The chain bench confirms the transistor version.
