#!/usr/bin/env bash
# ------------------------------------------------------------------
# sta.sh  Synthesis and static timing of pll_ctrl
# ------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-$root/build/sta}
library_dir=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
lef_dir=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef
slow_lib=$library_dir/sg13g2_stdcell_slow_1p08V_125C.lib
fast_lib=$library_dir/sg13g2_stdcell_fast_1p32V_m40C.lib

export TMPDIR=/tmp

for tool in yosys openroad; do
  command -v "$tool" > /dev/null || { echo "sta.sh: $tool is not installed" >&2; exit 1; }
done
abc_script=${FLOW_HOME:?FLOW_HOME is not set}/scripts/abc_speed.script

for file in "$slow_lib" "$fast_lib" "$lef_dir/sg13g2_tech.lef" "$lef_dir/sg13g2_stdcell.lef" \
            "$abc_script" "$root/flow/constraint.sdc" "$root/rtl/files.f"; do
  [ -f "$file" ] || { echo "sta.sh: missing $file" >&2; exit 1; }
done

mkdir -p "$out"
sources=$(sed "s|^|$root/rtl/|" "$root/rtl/files.f" | tr '\n' ' ')

# ==================================================================
# Synthesis at the slow library
# ==================================================================
# As in the platform's own flow: Kogge-Stone carries, the flow's ABC speed
# script with its driver and load, and no two-drive reset flop or clock
# gate. Flops are named after their outputs so the paths can be read.
printf 'set_driving_cell sg13g2_buf_4\nset_load 6.0\n' > "$out/abc.constr"
dont_use="-dont_use sg13g2_dfrbp_2 -dont_use sg13g2_lgcp_1 -dont_use sg13g2_slgcp_1 -dont_use sg13g2_sighold"

cat > "$out/synth.ys" <<YOSYS
read_liberty -lib $slow_lib
read_slang -I $root/rtl $sources --top pll_ctrl
hierarchy -check -top pll_ctrl
synth -top pll_ctrl -flatten -extra-map +/choices/kogge-stone.v
dfflibmap -liberty $slow_lib $dont_use
opt_clean
rename -wire -suffix _reg t:sg13g2_df*
abc -script $abc_script -liberty $slow_lib -constr $out/abc.constr -D 5500 $dont_use
opt_clean
setundef -zero
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
check -assert
tee -o $out/cells.txt stat -liberty $slow_lib
write_verilog -noattr -noexpr -nohex -nodec $out/pll_ctrl.v
YOSYS

if ! yosys -q -l "$out/yosys.log" -s "$out/synth.ys" > /dev/null 2>&1; then
  tail -n 20 "$out/yosys.log" >&2
  echo "sta.sh: synthesis failed, log in $out/yosys.log" >&2
  exit 1
fi

# ==================================================================
# Timing at slow and fast
# ==================================================================
if ! LEF_DIR=$lef_dir SLOW_LIB=$slow_lib FAST_LIB=$fast_lib NETLIST=$out/pll_ctrl.v \
     SDC=$root/flow/constraint.sdc openroad -no_init -no_splash -threads 1 -exit \
     "$root/flow/sta.tcl" > "$out/sta.log" 2>&1; then
  tail -n 20 "$out/sta.log" >&2
  echo "sta.sh: timing failed, log in $out/sta.log" >&2
  exit 1
fi

results=$(grep '^result ' "$out/sta.log" | sed 's/^result //')
if [ "$(printf '%s\n' "$results" | grep -c slack_ns)" -ne 4 ]; then
  echo "sta.sh: expected four results in $out/sta.log" >&2
  exit 1
fi
printf '%s\n' "$results"

# Any negative slack fails the run.
printf '%s\n' "$results" | awk '$5 < 0 { bad = 1 } END { exit bad }'
