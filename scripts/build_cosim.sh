#!/bin/sh
# Verilator model of the test sequencer for ngspice's d_cosim, into build/cosim/
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
out="$root/build/cosim"
mkdir -p "$out"
cd "$out"
rm -rf kotix_seq_cosim_obj_dir kotix_seq_cosim.so

# vlnggen names its library after the first source ending in .v, so we hand it .v links.
ln -sf "$root/rtl/kotix_seq_cosim.sv" kotix_seq_cosim.v
ln -sf "$root/rtl/kotix_seq.sv" kotix_seq.v

# Verilator's own flags only, never -march=native: gcc 12 miscompiles under it on some hosts.
ngspice -- vlnggen --default-language 1800-2017 --top-module kotix_seq_cosim \
  kotix_seq_cosim.v kotix_seq.v

test -f kotix_seq_cosim.so
echo "built $out/kotix_seq_cosim.so"
