# mash11: file path rejected in the d_cosim model line

The first bring-up run of benches/bringup/cosim_mash.sp stopped with "Undefined parameter [build]". The record path was passed to Icarus as the plusarg "+record=build/rtl/mash11_ratio.txt", and ngspice's parameter parser reads any "name=value" in a .model line as an expression, quotes or not. Numeric plusargs such as "+n=8" pass because they parse as numbers.

We now pass the path as "+record+PATH" and the wrapper reads it with the format "record+%s". The run then completed and wrote one record line per div edge.
