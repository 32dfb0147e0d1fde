# Control buffers wired to their own inputs

The first whole-sensor run that reached its second pair gave codes of 510 and 511 for inputs near 528 and 720, and
drew about 490 uA from VDD while the array tracked, against 23 uA with ideal control sources. The controller alone
drew 10 uA.

The array's input buffer was written as `Xtrack_in track TRACK ...` and the mux's as `Xsel_buf sel sel_bar ...`.
SPICE node names ignore case, so `track` is the port TRACK and `sel` is the port SEL. The array's buf_4 therefore
drove its own input and held TRACK against the controller, and the mux's two inverters formed a latch on SEL. With
ideal control sources nothing showed, because a source wins every fight. With the controller's output cells the
buffers won, the bottom plates stayed on VIN through the search, and the conversion read mid-scale.

The inner nets are now `track_buffered` and `sel_buffered`. A unit test fails on any inner net of a circuit file
that differs from one of its ports only in case.
