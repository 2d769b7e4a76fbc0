# One Icarus simulation per ngspice run

The first check of the MASH and the behavioural divider under ngspice 45 gave each its own d_cosim instance with
simulation="ivlng". ngspice printed "This VVP simulation has already run and can not be reused" twice and then died
with a segmentation fault before the transient started. libvvp holds a single simulation in its global state, and the
shim loads the same library for every instance. Giving the second instance a renamed copy of libvvp.so through
lib_args did not help either. That run aborted in codespace_init, because the copy's global symbols resolve to the
first library once both are loaded.

We put both modules under one top, bq_mash11_div_cosim, with the divider's word input and the MASH's clock input as
separate ports, so the deck still joins div to the MASH clock and the MASH ratio to the divider word through its own
bridges. With that top the 1 us check at 5 ps steps counted all 124 divider periods right. A deck with a transistor MMD
needs only the MASH, and bq_mash11_cosim alone serves there.
