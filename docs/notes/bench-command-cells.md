# Bench: command benches saw only one leaf cell

Seen: "unknown subckt ... kt_or2" in the first command-bench run.
Cause: signoff writes into $SIGNOFF_NETLIST only the cells a command bench names in `cell`; the first
configuration named one.
Fix: every command bench that simulates the macro lists all eight leaf cells in `cell`
(signoff/keatrip.toml).
