# xschem netlisting in parallel and with an empty HOME

Several xschem runs started together segfaulted at exit with the default disk undo buffer, and a run whose HOME had no .xschem folder exited 1 with no netlist.

`benches/xschem_netlist.sh` creates `$HOME/.xschem` (or a private home when HOME is unusable), passes `--tcl 'set undo_type memory'`, and writes each netlist to a scratch folder before moving it into place.
