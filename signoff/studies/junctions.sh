#!/usr/bin/env bash
# Netlist study at the three SDF corners
#
# Characterises the built cells with each study's netlists and judges the
# libraries with signoff's kit median only. Give study names to run some of
# them, and WORKERS to set the ngspice processes of each.
set -u
cd "$(dirname "$0")/../.."

corners="tt_025C_1v80 ss_n40C_1v60 ff_n40C_1v95"
cells="sky130_fd_sc_hd__lpflow_inputiso0p_1 sky130_fd_sc_hd__lpflow_isobufsrc_8"
workers=${WORKERS:-$(nproc)}
studies=${*:-junction_cdl junction_rule junction_extracted}
status=0

for study in $studies; do
    out=build/studies/$study
    echo "== $study"

    # Make the study's netlists
    case $study in
        junction_cdl)
            # The CDL as converted before junction geometry: netlists/plain less ad, as, pd and ps
            mkdir -p "$out/netlists"
            for cell in $cells; do
                sed -E 's/ (ad|as|pd|ps)=[^ ]+//g' "netlists/plain/$cell.spice" > "$out/netlists/$cell.spice"
            done
            netlists=$out/netlists
            ;;
        junction_rule)
            netlists=netlists/plain
            ;;
        junction_extracted)
            tclsh bin/forgedelay extract -cells "$cells" -out "$out" || { status=1; continue; }
            netlists=$out/netlists
            ;;
        *)
            echo "study: unknown study $study"
            status=1
            continue
            ;;
    esac

    # Characterise, then judge the kit median
    tclsh bin/forgedelay all -corners "$corners" -cells "$cells" -workers "$workers" \
        -netlists "$netlists" -out "$out"
    code=$?
    if [ "$code" -ne 0 ]; then
        echo "study: forgedelay all exited $code for $study; what was left out is in $out/lib/*/left_out.txt"
        status=1
    fi
    signoff run "signoff/studies/$study.toml" --only reference -v
done
exit "$status"
