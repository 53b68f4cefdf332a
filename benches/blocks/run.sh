#!/bin/sh
# Block bench runner
set -eu

if [ $# -lt 2 ]; then
    echo "usage: run.sh DECK CORNER [stimulus options]" >&2
    exit 2
fi
deck=$1
corner=$2
shift 2

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
run=${BLOCK_RUN_DIR:-$root/build/blocks}/${deck}_${corner}
mkdir -p "$run"

# pick the corner
case $corner in
    tt) mos=mos_tt; res=res_typ; cap=cap_typ; vdd=1.2; temp=27 ;;
    ss_cold) mos=mos_ss; res=res_wcs; cap=cap_wcs; vdd=1.08; temp=-40 ;;
    ff_hot) mos=mos_ff; res=res_bcs; cap=cap_bcs; vdd=1.32; temp=85 ;;
    ss_hot) mos=mos_ss; res=res_wcs; cap=cap_wcs; vdd=1.08; temp=85 ;;
    ss_cold_hv) mos=mos_ss; res=res_wcs; cap=cap_wcs; vdd=1.32; temp=-40 ;;
    ff_hot_lv) mos=mos_ff; res=res_bcs; cap=cap_bcs; vdd=1.08; temp=85 ;;
    ss_cold_bcs) mos=mos_ss; res=res_bcs; cap=cap_bcs; vdd=1.08; temp=-40 ;;
    ff_hot_wcs) mos=mos_ff; res=res_wcs; cap=cap_wcs; vdd=1.32; temp=85 ;;
    sf_cold) mos=mos_sf; res=res_wcs; cap=cap_wcs; vdd=1.08; temp=-40 ;;
    sf_hot) mos=mos_sf; res=res_bcs; cap=cap_bcs; vdd=1.32; temp=85 ;;
    fs_cold) mos=mos_fs; res=res_wcs; cap=cap_wcs; vdd=1.08; temp=-40 ;;
    fs_hot) mos=mos_fs; res=res_bcs; cap=cap_bcs; vdd=1.32; temp=85 ;;
    ff_cold) mos=mos_ff; res=res_bcs; cap=cap_bcs; vdd=1.32; temp=-40 ;;
    *) echo "run.sh: unknown corner $corner" >&2; exit 2 ;;
esac
cat > "$run/corner.inc" <<END
.lib cornerMOSlv.lib $mos
.lib cornerRES.lib $res
.lib cornerCAP.lib $cap
.param vdd=$vdd
.temp $temp
END

# write the stimulus and run
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$run/"
export PDK=ihp-sg13g2
stop=$(sed -n 's/^\* stop_ns \([0-9.]*\).*/\1/p' "$here/$deck.sp")
python3 "$here/blockstim.py" --stop "$stop" --out "$run/stim.inc" "$@"
echo "run.sh: $deck at $corner in $run"
cd "$run"
begin=$(date +%s)
ngspice -b "$here/$deck.sp" > ngspice.log 2>&1 || { tail -20 ngspice.log; echo "run.sh: ngspice failed" >&2; exit 1; }
grep -i -E "error|singular|timestep too small" ngspice.log && { echo "run.sh: ngspice reported errors" >&2; exit 1; }
echo "run.sh: done in $(( $(date +%s) - begin )) s"
