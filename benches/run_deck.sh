#!/usr/bin/env bash
# Runs one design deck outside signoff: benches/run_deck.sh CORNER DECK [mismatch|mismatch_FAMILY] [SEED]
set -euo pipefail
corner=$1
deck=$2
variant=${3:-}
seed=${4:-1}
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models

case $corner in
  tt)      mos=tt; passive=typ; dio=tt; vdd=3.3; temp=27 ;;
  ss_cold) mos=ss; passive=wcs; dio=ss; vdd=2.7; temp=-40 ;;
  ff_hot)  mos=ff; passive=bcs; dio=ff; vdd=3.6; temp=125 ;;
  *) echo "unknown corner $corner" >&2; exit 2 ;;
esac
# mismatch_mos, mismatch_hbt or mismatch_res draws one device family alone
mos_suffix=; hbt_suffix=; res_suffix=; cap_suffix=
case $variant in
  mismatch) mos_suffix=_mismatch; hbt_suffix=_mismatch; res_suffix=_mismatch; cap_suffix=_mismatch ;;
  mismatch_mos) mos_suffix=_mismatch ;;
  mismatch_hbt) hbt_suffix=_mismatch ;;
  mismatch_res) res_suffix=_mismatch ;;
  '') ;;
  *) echo "unknown variant $variant" >&2; exit 2 ;;
esac

name=$(basename "$deck" .sp)
folder=build/dev/${name}_${corner}
rm -rf "$folder"
mkdir -p "$folder"
cat > "$folder/header.sp" <<HEADER
.lib $models/cornerMOSlv.lib mos_$mos$mos_suffix
.lib $models/cornerMOShv.lib mos_$mos$mos_suffix
.lib $models/cornerRES.lib res_$passive$res_suffix
.lib $models/cornerCAP.lib cap_$passive$cap_suffix
.lib $models/cornerHBT.lib hbt_$passive$hbt_suffix
.lib $models/cornerDIO.lib dio_$dio
.option seed=$seed
.temp $temp
.param vdd=$vdd
HEADER
cat > "$folder/.spiceinit" <<INIT
set num_threads=1
set ng_nomodcheck
osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi
setcs sourcepath = ( \$sourcepath $PWD )
INIT
cp "$deck" "$folder/"
(cd "$folder" && ngspice -b "$name.sp" > run.log 2>&1) || { tail -20 "$folder/run.log"; exit 1; }
grep -E '^[a-z_0-9]+ += ' "$folder/run.log" || true
! grep -qiE '^\s*error|simulation\(s\) aborted|timestep too small' "$folder/run.log" || { grep -iE '^\s*error|aborted|too small' "$folder/run.log"; exit 1; }
echo "$name at $corner: $folder/run.log"
