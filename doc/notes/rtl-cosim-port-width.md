# tx_digital_cosim: a 33-bit output port hung d_cosim

## What failed
The first wrapper had a 33-bit output vector (ck_en included). ngspice 45 loaded it through
d_cosim on Icarus and then hung at the first transient step. A 40 ns transient still ran after
60 s, where the same deck with a 3-bit test module finished at once.

## Cause
The Icarus shim of d_cosim keeps each port's value in one 32-bit word (one aval and one bval),
so a port wider than 32 bits is read past its end. A test module with a 32-bit output ran, and
the same module with 33 bits hung.

## Fix
The output vector is 32 bits, and ck_en is left out. With the register bus tied off, CTRL.idle is
never set and ck_en never falls. A wrapper that needs more outputs must split them over more
ports, in the order that d_cosim fills them.
