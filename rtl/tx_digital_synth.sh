#!/bin/sh
# Synthesis of tx_digital onto the kit's standard cells
set -eu

: "${PDK_ROOT:?PDK_ROOT must point at the kit}"
out=${1:-build/rtl}
source_dir=$(dirname "$0")
liberty=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
mkdir -p "$out"

sources=""
for name in ser16to8 reset_sync bit_sync toggle_monitor cal_frame cal_search prbs_gen \
    prbs_check tx_registers tx_sequencer tx_digital; do
    sources="$sources $source_dir/$name.sv"
done

# Yosys's abc hangs where TERM is unset or dumb and TMPDIR is long, so give it a short TMPDIR.
export TMPDIR=/tmp

yosys -q -l "$out/tx_digital_synth.log" -p "
read_liberty -lib $liberty
read_slang $sources
hierarchy -check -top tx_digital
synth -top tx_digital -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
setundef -zero
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
check -assert
tee -q -o $out/tx_digital.stat stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $out/tx_digital.v
"
