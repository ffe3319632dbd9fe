# vco: the DC operating point fails at ff

**Seen.** At ff (process ff, 0.735 V, -40 C), code 0, any vctrl, the measuring deck's operating
point failed ("Transient op failed, timestep too small; trouble with node pbias"; gmin and source
stepping both failed) and ngspice aborted. Code 15 at ff, and every tt and ss run, converged.
Raising itl1/gminsteps/srcsteps, a .nodeset on the ring nodes, an .ic on the ring nodes, and
`rshunt` of 1e11 or 1e12 did not help; removing the band bank and the decoder did not help either.
The two current legs alone (vring held by a source) converge at ff.

**Cause.** The ring's balanced DC point, with both current legs feeding a node whose only other
DC path is the ring itself, is hard for Newton at ff; the nodes that are held only by the cold
(-40 C) off-state leakage of FinFETs give the homotopy almost no conductance to work with.

**Fix (bench).** `.options rshunt=1e9` in the measuring deck: 1 nA/V from every node to ground,
negligible beside the ring's ~0.7 mA and the fine leg's tens of uA (it shifts the filtered bias gate by
about 0.4 mV through Rpb). The operating point then converges at every corner and code. The loop
deck that holds the vco needs the same option (or its own remedy); a fix inside the cell (a defined
DC path on the ring nodes) is open.
