#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
build=$(realpath -m "${1:-$root/build/sequencer}")
cells="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell"
liberty="$cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib"

mkdir -p "$build"

# abc writes its scratch files under TMPDIR
export TMPDIR=/tmp

# SYNTHESIS
yosys -q -l "$build/yosys.log" -p "
  read_slang $root/rtl/sequencer.sv
  read_liberty -lib $liberty
  synth -top sequencer -flatten
  dfflibmap -liberty $liberty
  abc -liberty $liberty
  opt_clean -purge
  hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
  splitnets -ports
  insbuf -buf sg13g2_buf_1 A X
  opt_clean -purge
  check -assert
  tee -o $build/cells.txt stat -liberty $liberty
  write_verilog -noattr -noexpr -nohex -nodec $build/sequencer.v
"

# SPICE NETLIST
python3 "$root/scripts/verilog_to_spice.py" "$build/sequencer.v" \
  "$cells/spice/sg13g2_stdcell.spice" "$build/sequencer.spice"
