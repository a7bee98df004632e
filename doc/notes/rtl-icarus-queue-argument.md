# Icarus crash on a queue argument

The first tx_digital testbench passed the injected PRBS error positions to a task as a queue
(`int injected[$]`) and walked it with foreach. Icarus Verilog 13 compiled it, and vvp then died
with a segmentation fault before printing anything. Without the queue the same testbench ran.
The positions are now a module-level fixed array of four, with -1 for an unused entry.
