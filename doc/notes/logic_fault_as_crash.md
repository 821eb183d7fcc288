# Planted logic fault read as a crashed bench

The planted fault tests/faults/frame_seven_bits.patch (a frame of seven bits
loads, a frame of eight is lost) first showed up in the faults check as an
error, not as a missed row. The logic command ran the RTL bench and the
netlist bench joined by `&&` and exited 1 on any failed check, and the
testbench's own `$fatal` line went to stderr, so signoff saw a command that
exited with 1 and printed FATAL, and took no figure from it.

Fix: tests/logic/run_bench.py `--both` runs the RTL and the netlist benches
in one command, prints `rtl_failures`, `gate_failures` and their sum
`failures`, and exits 0 whenever both benches ran; it exits 2 only when a
bench cannot run. Under signoff the Icarus logs go to logic_rtl.log and
logic_gate.log in the run folder. With the fault applied, `signoff sim
signoff/eurygain.toml logic --corner tt` on a patched copy now reads
370 failures (185 of 333 checks on the RTL, 185 of 332 on the netlist) and the row is missed; on the
product it reads 0.

Since the register grew to twelve bits the fault is
tests/faults/frame_eleven_bits.patch (a frame of eleven bits loads, a frame
of twelve is lost). On a patched copy, `make logic` and `signoff sim
signoff/eurygain.toml logic --corner tt` read 756 failures on 2026-12-25
(378 of 612 checks on the RTL, 378 of 611 on the netlist), and 0 on the
product.
