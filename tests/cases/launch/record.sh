#!/bin/sh
# A stand-in for a cluster launcher (make LAUNCH=...): records the command it was given, one line
# a call, in $LAUNCH_RECORD, and runs nothing (tests/test_units.py).
echo "$*" >> "$LAUNCH_RECORD"
