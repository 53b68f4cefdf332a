#!/bin/sh
# Block benches at the crossed corners
set -eu

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
out=${CROSSED_RUN_DIR:-$root/build/crossed}
mkdir -p "$out/logs"
out=$(cd "$out" && pwd)
export BLOCK_RUN_DIR="$out"

# run one deck and its check, called through xargs
if [ "${1:-}" = "--one" ]; then
    deck=$2
    corner=$3
    log="$out/logs/${deck}_$corner.txt"
    run="$out/${deck}_$corner"
    {
        echo "crossed: $deck at $corner, cells:"
        (cd "$root" && sha256sum cells/*.sp | cut -c1-12,65-)
    } > "$log"
    case $deck in
        settle|settle_high|burst) options="--delay 211" ;;
        chain) options="--delay 211 --enable 0.5" ;;
        sleep) options="--delay 211 --asleep --phase-stop 0 --hold-data 1" ;;
        upmux) options="--delay 111 --enable 0.5" ;;
        *) echo "crossed: unknown deck $deck" >> "$log"; exit 1 ;;
    esac
    rm -f "$run/ngspice.log" "$run/$deck.txt"
    status=pass
    # shellcheck disable=SC2086
    sh "$here/run.sh" "$deck" "$corner" $options >> "$log" 2>&1 || status=FAIL
    if [ $status = pass ]; then
        vdd=$(sed -n 's/^\.param vdd=//p' "$run/corner.inc")
        case $deck in
            chain) python3 "$here/chaincheck.py" "$run/chain.txt" --vdd "$vdd" >> "$log" 2>&1 || status=FAIL ;;
            sleep) python3 "$here/sleepcheck.py" "$run/sleep.txt" --vdd "$vdd" >> "$log" 2>&1 || status=FAIL ;;
            upmux) python3 "$here/idlecheck.py" "$run/upmux.txt" --vdd "$vdd" >> "$log" 2>&1 || status=FAIL ;;
            *) grep -E "^(t_10mv_us|t_100mv_us|mid) |^burst:" "$run/ngspice.log" >> "$log" || status=FAIL ;;
        esac
    fi
    echo "crossed: $deck $corner $status" | tee -a "$log"
    exit 0
fi

# pick the corners
if [ $# -gt 0 ]; then
    corners="$*"
else
    corners="ss_cold_hv ff_hot_lv ss_cold_bcs ff_hot_wcs sf_cold sf_hot fs_cold fs_hot ff_cold"
fi
rm -f "$out"/logs/*.txt
echo "crossed: $(echo "$corners" | wc -w) corners in $out"

# run the precharge decks first, then the chain, sleep and idle decks, two at a time
begin=$(date +%s)
for deck in settle settle_high burst chain sleep upmux; do
    for corner in $corners; do
        echo "$deck $corner"
    done
done | xargs -n 2 -P 2 sh "$here/crossed.sh" --one

# check the precharge at each corner
for corner in $corners; do
    log="$out/logs/precharge_$corner.txt"
    if python3 "$here/prechargecheck.py" --settle "$out/settle_$corner/ngspice.log" \
        --settle-high "$out/settle_high_$corner/ngspice.log" --burst "$out/burst_$corner/ngspice.log" > "$log" 2>&1; then
        echo "crossed: precharge $corner pass" | tee -a "$log"
    else
        echo "crossed: precharge $corner FAIL" | tee -a "$log"
    fi
done

# sum up
echo "crossed: results in $out/logs, $(( $(date +%s) - begin )) s"
for log in "$out"/logs/*.txt; do
    tail -1 "$log"
done | sort > "$out/summary.txt"
cat "$out/summary.txt"
failures=$(grep -c " FAIL$" "$out/summary.txt" || true)
expected=$(( $(echo "$corners" | wc -w) * 7 ))
if [ "$(wc -l < "$out/summary.txt")" -ne "$expected" ]; then
    echo "crossed: FAIL, $(wc -l < "$out/summary.txt") results for $expected runs and checks"
    exit 1
fi
if [ "$failures" -gt 0 ]; then
    echo "crossed: FAIL ($failures failed runs or checks)"
    exit 1
fi
echo "crossed: pass"
