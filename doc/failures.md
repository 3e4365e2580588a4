# Design failures

Each entry is a design that did not work when first simulated or run, with its cause and the fix that was kept.

## Bias: PMOS unit 2.5 to 3.7 % high

The first bias block made PB from an uncascoded NMOS unit sink whose drain sat at PB (1.09 V at tt), while the reference diode's drain sits at its Vgs (0.63 V). Channel-length modulation made the PB leg, and with it every PMOS unit, 2.5 % high at tt and 3.7 % high at ff_hot. The front end's 2 uA source would then have left an offset of about 1.5 codes against the NMOS cancel sink. Cascoding that sink with NC needed NC before PB, so NC is now made from a copy of the PC leg, which depends only on NB. Every PMOS and NMOS unit is within 0.2 % of 1.25 uA at the three corners (scratch run of the bias block).

## Logic: comment read as a pragma

A comment in the co-simulation wrapper that began with the word "Verilator" stopped the build with BADVLTPRAGMA, because Verilator reads such comments as pragmas. The comment was reworded.

## Logic: vlnggen wrote a hidden object

vlnggen names its output after the first argument that ends in `.v`. With only `.sv` sources it wrote `.so` and `_obj_dir` with no base name. The Makefile passes the wrapper in through a link named `coqslope_ctrl_cosim.v` and checks that the object exists.

## Logic bench: run counts in a task

The first frame monitor counted high runs through `inout` arguments of a task. Under Verilator 5.046 the runs came out equal to the cycles, so the previous value was never written back, and the bench reported 2730 failures on correct logic. The monitor keeps its runs in arrays updated inside the monitor instead.

## Logic bench: stray output line

Verilator prints a `$finish` line on standard output whatever `+verilator+quiet` says. The `logic-bench` target writes the run to a log and passes on only the `failures = N` line.

## Logic bench: early load not caught

A faulty copy of the logic that loaded DOUT one cycle before DRDY passed the first bench. The bench now checks that DOUT and OVR change only in the DRDY cycle, and that copy gives 33 failures.

## Logic: unknown outputs at time zero in Icarus

With RST_N held low from time zero and no clock edge, every output stays unknown in Icarus, because no reset edge ever occurs and the flops are edge-triggered. The outputs are defined after one clock edge, or at once when RST_N falls after time zero. The reset test must drive RST_N low after time zero.
