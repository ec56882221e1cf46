#!/bin/sh
# Stands in for ngspice: prints stdout.txt and stderr.txt of the run folder and exits 0.
cat stdout.txt
cat stderr.txt >&2
