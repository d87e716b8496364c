#!/bin/sh
set -e
cd "$(dirname "$0")"
for deck in sine_rc two_tone sine_multiscale; do
    ngspice -b "$deck.cir" > /dev/null
done
