* skodel modulator, top level
.subckt skodel inp inn refp refn vcmi vcmo ibias1 ibias2 clk chop pd dout vdd vss
xclk clk chop pd p1 p1b p1d p1db p2 p2b p2d p2db ch chb vdd vss clockgen
xin inp inn refp refn vcmi vcmo ibias1 pd d db ch chb p1 p1b p1d p1db p2 p2b p2d p2db o1p o1n o1p o1n vdd vss input_core
xint2 o1p o1n refp refn vcmi vcmo ibias2 pd d db p1 p1b p1d p1db p2 p2b p2d p2db o2p o2n o2p o2n vdd vss integrator2
xcmp o2p o2n p1 p1b pd d db dout vdd vss comparator
.ends skodel
