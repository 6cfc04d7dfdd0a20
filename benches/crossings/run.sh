#!/usr/bin/env bash
# Block bench at one crossing of the ranges
set -u
here=$(dirname "$0")
root=$(cd "$here/../.." && pwd)
case_name=$1
block=$2

# Pick the kit sections of the case, crossings first, then the specification's corners
case $case_name in
  ff_cold)     mos=ff; passives=bcs; dio=ff; vdd=1.26; temp=-20;;
  ff_hot_low)  mos=ff; passives=bcs; dio=ff; vdd=1.14; temp=85;;
  sf)          mos=sf; passives=typ; dio=tt; vdd=1.2;  temp=27;;
  fs)          mos=fs; passives=typ; dio=tt; vdd=1.2;  temp=27;;
  ss_hot_bcs)  mos=ss; passives=bcs; dio=ss; vdd=1.14; temp=85;;
  ff_cold_wcs) mos=ff; passives=wcs; dio=ff; vdd=1.26; temp=-20;;
  tt)          mos=tt; passives=typ; dio=tt; vdd=1.2;  temp=27;;
  ss_cold)     mos=ss; passives=wcs; dio=ss; vdd=1.14; temp=-20;;
  ss_hot)      mos=ss; passives=wcs; dio=ss; vdd=1.14; temp=85;;
  ff_hot)      mos=ff; passives=bcs; dio=ff; vdd=1.26; temp=85;;
  *) echo "crossings: unknown case $case_name"; exit 2;;
esac

# Pick the shortest bench that judges the block
case $block in
  opamp)      bench=opamp_settle;         cells="opamp";;
  sccore)     bench=sccore_switches;      cells="sccore";;
  comparator) bench=comparator_threshold; cells="comparator";;
  refsel)     bench=refsel_cases;         cells="refsel";;
  clockgen)   bench=clockgen_timing;      cells="clockgen comparator refsel";;
  *) echo "crossings: unknown block $block"; exit 2;;
esac

run=$root/build/crossings/$case_name/$block
rm -rf "$run"
mkdir -p "$run"
cd "$run"
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
osdi=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi
echo "crossings: $case_name $block ($bench.sp) started"

# Load the kit's compact models on one thread
cat > .spiceinit <<INIT
set num_threads=1
set ng_nomodcheck
set numdgt=10
osdi $osdi/psp103.osdi
osdi $osdi/psp103_nqs.osdi
osdi $osdi/r3_cmc.osdi
osdi $osdi/mosvar.osdi
INIT

# Write the corner header, the cells and the bench
{
  echo "$bench at $case_name, mos_$mos, $vdd V, $temp C, passives $passives"
  echo ".lib $models/cornerMOSlv.lib mos_$mos"
  echo ".lib $models/cornerMOShv.lib mos_$mos"
  echo ".lib $models/cornerRES.lib res_$passives"
  echo ".lib $models/cornerCAP.lib cap_$passives"
  echo ".lib $models/cornerHBT.lib hbt_$passives"
  echo ".lib $models/cornerDIO.lib dio_$dio"
  echo ".temp $temp"
  echo ".param vdd=$vdd"
  for cell in $cells; do echo ".include $root/cells/$cell.spice"; done
  tail -n +2 "$root/benches/block/$bench.sp" | sed '/^\.end$/d'
  # Count the iterations inside the deck's own control, or add one
  if ! grep -q '^\.control' "$root/benches/block/$bench.sp"; then
    echo ".control"
    echo "run"
    echo "quit"
    echo ".endc"
  fi
  echo ".end"
} | awk '$0 == ".endc" || $0 == "quit" { if (!counted) print "rusage totiter tranpoints accept"; counted = 1 } { print }' > run.sp

# Keep a fingerprint of the cells that were run
(cd "$root/cells" && md5sum *.spice) > cells.md5

# Run, then judge the figures
ngspice -b run.sp > run.log 2>&1
ran=$?
"$root/benches/crossings/judge.sh" "$case_name" "$block" run.log > judged.txt
status=$?
if [ $ran -ne 0 ]; then
  echo "crossing $case_name $block stopped: ngspice exit $ran" >> judged.txt
  status=1
fi
cat judged.txt
exit $status
