#!/bin/sh
# Settling of each CapBank code at the 1.0 pF diode, worst of both edges over the 18 points and the crossings,
# from the step bench on the schematic. Run from the project root after make schematics.
set -e
for code in 0 1 2 3 4 5 6 7; do
    printf 'capbank %s: ' "$code"
    signoff sim signoff/channel.toml step --schematic --at capbank="$code" -j "${JOBS:-2}" | grep '^row settling,'
done
