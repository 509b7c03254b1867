# d_cosim port widths and order

The first d_cosim library had one input vector and one output vector of more than 32 bits. ngspice's Verilator shim sets and reads a port bit with `1 << n` on an int, so bits above 31 were lost or aliased, and Verilator's generated header lists ports by width class (8, 16, 32, 64 bits) before declaration order, so mixing widths reorders the bit list.

The wrapper now splits its inputs and outputs into ports of 17 to 31 bits. They all fall in the 32-bit class and keep their declaration order, which is the order of the d_in and d_out lists. The rtl target reads the port lists that vlnggen generates and stops if they differ from the documented order.

Two further details of vlnggen showed up in the same build. ngspice parses options such as `--top-module` as its own unless they follow `--`, and vlnggen names its library after the first `.v` argument, so with SystemVerilog sources it writes a bare `.so`, which the make recipe renames.

When the gain was widened to 9 bits, the co-simulation library had two more bits on preset_in and status_out while the Python bit lists still had 7 gain bits. ngspice ran the logic-only deck of the preset test without an error, and the shifted bits never loaded the preset, so the test found no drive cycle in TRACK. d_cosim maps the d_in and d_out lists by position and does not compare their lengths with the library's ports. The closed-loop deck now checks both lists against the port widths in rtl.mk and raises when they differ, which it does until luzrc.dtc.GAINS and the wrapper agree.
