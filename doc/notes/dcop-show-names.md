# Bias devices not told apart in the dcop testbench

With the macro decks on the flat extracted top cell, the dcop post script stopped with "device 'q.xdut.xtop.xcore_xb_' of the show table matches 8 netlist names". ngspice's show command cuts each device name to 21 characters, and the instance names xdut, xtop and xcore left only three characters for the device's own name, so the eight bias devices whose names begin with xb_xq were cut to the same string.

Fix: the top cell names its core instance xc, and the macro names its top instance xt (cells/top.sp, cells/haavi.sp). A name such as q.xdut.xt.xc_xs1_xq4a then fits in 21 characters, as the names did when the macro decks held the extracted core alone, and the dcop bench prints every device again.
