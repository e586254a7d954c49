#!/bin/bash
# Crossing-corner runs

cd "$(dirname "$0")/../.." || exit 1
benches=${BENCHES:-"dc vout supply range"}
samples=${SAMPLES:-0}
status=0

# Run one bench at one crossing
run() {
    local form=$1 bench=$2 corner=$3 tag=$4
    shift 4
    local out=build/crossings/runs/${form}_${tag}_${bench}
    echo "running $form $bench at $corner $*"
    signoff sim tools/crossings/crossings_$form.toml "$bench" --corner "$corner" \
        --samples "$samples" -j 2 --out "$out" "$@" > "$out.out" 2>&1
    local rc=$?
    cat "$out.out"
    echo "exit $rc"
    [ $rc -le 1 ] || status=2
}

# Run the normal ss and ff corners for reference
if [ "$1" = normal ]; then
    for form in ${FORMS:-lv hv}; do
        for bench in $benches; do
            for corner in ss ff; do
                if [ "$bench" = mc ]; then
                    run "$form" "$bench" $corner normal_$corner --at temp=-40,125 --at vdd=0.9,1.32
                else
                    run "$form" "$bench" $corner normal_$corner
                fi
            done
        done
    done
    exit $status
fi

for form in ${FORMS:-lv hv}; do
    for bench in $benches; do
        run "$form" "$bench" ss_cold ss_cold --at temp=-40 --at vdd=0.9,1.32
        run "$form" "$bench" ff_hot ff_hot --at temp=125 --at vdd=0.9
        # Keep the mismatch runs to the own points and the worst grid points
        if [ "$bench" = mc ]; then
            run "$form" "$bench" ss_bcs ss_bcs --at temp=125 --at vdd=0.9
            run "$form" "$bench" ff_wcs ff_wcs --at temp=-40,125 --at vdd=0.9,1.32
        else
            run "$form" "$bench" ss_bcs ss_bcs
            run "$form" "$bench" ff_wcs ff_wcs
        fi
    done
done

exit $status
