# Inline comments in SPICE cells

## What failed

The first bias cell gave a reference diode with no current and 304 uA of supply current instead of 40 uA.

## Cause

Comments beside device lines began with `*`. ngspice treats `*` as a comment only at the start of a line, so the
comment's words were read as more nodes and parameters of the instance, and some devices came out with the
wrong connections without any error.

## Fix

The cells put their size comments after ` $ `, which ngspice reads as an inline comment.
