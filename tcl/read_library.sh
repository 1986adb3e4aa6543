#!/usr/bin/env bash
# OpenSTA and Yosys each read one Liberty file, with no warning or error.
set -euo pipefail
library=$1
log=$(LIBERTY="$library" sta -no_init -no_splash -exit "$(dirname "$0")/read_library.tcl" 2>&1) || true
if grep -q -i -E 'warning|error' <<<"$log" || ! grep -q "^read $library" <<<"$log"; then
  printf 'OpenSTA on %s:\n%s\n' "$library" "$log" >&2
  exit 1
fi
log=$(yosys -q -p "read_liberty -lib $library" 2>&1) || { printf 'Yosys on %s:\n%s\n' "$library" "$log" >&2; exit 1; }
if grep -q -i -E 'warning|error' <<<"$log"; then
  printf 'Yosys on %s:\n%s\n' "$library" "$log" >&2
  exit 1
fi
echo "OpenSTA and Yosys read $library"
