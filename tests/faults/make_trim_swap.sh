#!/bin/bash
# Writes tests/faults/trim_swap.patch from the current spice/kt_core.spice: the two trim arrays
# swapped between LP and LN (the LP-side enables load LN and the other way round). Run from the
# project's root after kt_core.spice changes; the patch is committed with this script.
set -euo pipefail
tmp=$(mktemp -d)
mkdir -p "$tmp/a/spice" "$tmp/b/spice"
cp spice/kt_core.spice "$tmp/a/spice/"
sed -e 's/^XTRIMP LP /XTRIMP LN /' -e 's/^XTRIMN LN /XTRIMN LP /' spice/kt_core.spice > "$tmp/b/spice/kt_core.spice"
grep -q '^XTRIMP LN ' "$tmp/b/spice/kt_core.spice" && grep -q '^XTRIMN LP ' "$tmp/b/spice/kt_core.spice" \
  || { echo "make_trim_swap: kt_core.spice has no 'XTRIMP LP' / 'XTRIMN LN' lines"; exit 1; }
{
  echo "Deliberate test bug (planted fault, not a design change): the two trim arrays of kt_core are"
  echo "swapped between LP and LN, so the LP-side code loads LN and the LN-side code loads LP."
  echo "Written by tests/faults/make_trim_swap.sh; the short bench trim_polarity must then fail."
  echo
  (cd "$tmp" && diff -u a/spice/kt_core.spice b/spice/kt_core.spice || true)
} > tests/faults/trim_swap.patch
rm -rf "$tmp"
