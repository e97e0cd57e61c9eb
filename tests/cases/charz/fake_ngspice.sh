#!/bin/sh
# Stands in for ngspice: prints the markers of a deck but no value, and exits 0 as ngspice does
# after a failed measure.
echo "charz point 0 0 0"
exit 0
