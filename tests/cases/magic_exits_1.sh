#!/bin/sh
# Stands in for Magic: fails as a broken install would.
echo "magic: cannot open display" >&2
exit 1
