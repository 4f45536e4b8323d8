#!/bin/sh
# Stand-in for signoff that exits 0 and writes no netlist
echo "stand-in signoff $*"
exit 0
