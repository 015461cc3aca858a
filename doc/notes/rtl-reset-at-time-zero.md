# Logic testbenches: reset held low from time zero is never applied

## What was seen

With `logic rst_n = 1'b0;` in the testbench, every output of dorilo_ctrl stayed X during reset, and the settle counter stayed X after release, so inj_en never rose.

## Cause

The flops use an asynchronous reset on the falling edge of rst_n. A declaration initialiser sets the value before any process runs, so no falling edge ever reaches them in simulation. The circuit itself is not affected.

## Fix

Each testbench starts with rst_n at 1 and drives it low 50 ps later, then releases it. The co-simulation needs nothing: the shim starts every input at 0, which the wrapper inverts to rst_n = 1, and the deck's value then brings rst_n low at time zero.
