#!/bin/sh
# Stands in for ngspice and prints a result line whose number is garbled
echo "avdyn_point 0 2.3E-10 2.4E-10 2.2E-1O -2.0E-16 1.2"
echo "avdyn_leak 0 1.2 -4.0E-11 0 0 0"
echo "avdyn_cap 0 -2.0E-15 2.0E-15"
