#!/bin/bash
# Writes tests/faults/trim_swap.patch from the current spice/kt_comparator.spice: kt_core's two
# enable buses connected the wrong way round at the comparator level (the LP-side enables drive
# the LN-side array and the other way round). Run from the project's root after
# kt_comparator.spice changes; the patch is committed with this script.
set -euo pipefail
tmp=$(mktemp -d)
mkdir -p "$tmp/a/spice" "$tmp/b/spice"
cp spice/kt_comparator.spice "$tmp/a/spice/"
awk '/^xcore / {inst = 1} inst && !/^xcore / && !/^\+/ {inst = 0}
     inst {gsub(/ENP_/, "ENX_"); gsub(/ENN_/, "ENP_"); gsub(/ENX_/, "ENN_")} {print}' \
  spice/kt_comparator.spice > "$tmp/b/spice/kt_comparator.spice"
grep -q '^xcore INP INN CK CKB CKE CKEB CKP CKPB CKL VMID LP LN ENN_C ' "$tmp/b/spice/kt_comparator.spice" \
  || { echo "make_trim_swap: kt_comparator.spice has no xcore instance with ENP_C after LN"; exit 1; }
{
  echo "Deliberate test bug (planted fault, not a design change): kt_core's two enable buses are"
  echo "connected the wrong way round in kt_comparator, so the LP-side code loads LN and the LN-side"
  echo "code loads LP. Written by tests/faults/make_trim_swap.sh; the short bench trim_polarity must"
  echo "then fail."
  echo
  (cd "$tmp" && diff -u a/spice/kt_comparator.spice b/spice/kt_comparator.spice || true)
} > tests/faults/trim_swap.patch
rm -rf "$tmp"
