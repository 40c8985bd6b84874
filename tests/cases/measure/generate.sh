#!/bin/sh
# writes the examples in this folder from their decks, and the enable record; quiet.py writes its records where the tests ask
set -e
cd "$(dirname "$0")"
for deck in unilateral.sp attenuator.sp table.sp; do
    ngspice -b "$deck" > /dev/null
done
python3 enable_record.py enable.dat
