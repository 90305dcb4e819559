# bias netlist exit status

xschem wrote a correct netlist but exited with status 10, which fails `make build/netlist/bias.spice`. The schematic used opin for ipump, iring and iamp while the symbol declared them inout, and xschem counts the mismatch as an error (seen only with `-l LOGFILE`). The three ports are now iopin in the schematic, matching the symbol, and the netlist step exits 0.
