#!/bin/sh
# Stands in for Magic: exits cleanly but writes no GDS.
echo "Loading sky130A Device Generator Menu ..."
exit 0
