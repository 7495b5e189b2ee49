#!/bin/sh
# runs behind the error budget, each from a copy of the models configuration
# under its own name so that runs side by side keep their own folders
# usage: budget/run.sh [RUN ...] from the project root, after make netlists layouts merged stimulus
set -e
mkdir -p build/budget

configure() {
    cp signoff/outrun_tank.toml build/budget/$name.toml
    for part in "$@"; do
        cat budget/$part.toml >> build/budget/$name.toml
    done
}

configure_boost() {
    cp signoff/boost.toml build/budget/$name.toml
    cat budget/crossings.toml >> build/budget/$name.toml
}

run() {
    echo "$name started $(date -u)"
    if signoff sim build/budget/$name.toml "$@" > build/budget/$name.log 2>&1; then
        echo "$name done $(date -u)"
    else
        echo "$name failed $(date -u), see build/budget/$name.log"
    fi
}

# four runs side by side, each on one or two cores
started=0
for name in ${*:-vdd_low vdd_high temp_cold temp_hot schematic power_mismatch carrier_mismatch amplitude_mismatch carrier_corners carrier_supply carrier_temperature carrier_schematic integration}; do
    case $name in
        vdd_low) configure; run edges prbs tuning --corner tt --samples 0 -j 1 --at vdd=1.08 & ;;
        vdd_high) configure; run edges prbs tuning --corner tt --samples 0 -j 1 --at vdd=1.32 & ;;
        temp_cold) configure; run edges prbs tuning --corner tt --samples 0 -j 1 --at temp=0 & ;;
        temp_hot) configure; run edges prbs tuning --corner tt --samples 0 -j 1 --at temp=85 & ;;
        schematic) configure; run edges prbs tuning --corner tt --samples 0 -j 1 --schematic & ;;
        power_mismatch) configure carrier mismatch; run power --corner tt --samples 20 -j 2 & ;;
        carrier_mismatch) configure carrier mismatch; run carrier --corner tt --samples 20 -j 1 & ;;

        # the lowest amplitude of the tuning bench's 48 settings at ss_cold
        amplitude_mismatch)
            configure carrier amplitude
            run carrier --corner ss_cold --samples 20 -j 1 --at band=15 --at vtune_v=0.98 & ;;

        carrier_corners) configure carrier; run carrier --corner tt,ss_cold,ff_hot -j 1 & ;;
        carrier_supply) configure carrier; run carrier --corner tt -j 1 --at vdd=1.08,1.32 & ;;
        carrier_temperature) configure carrier; run carrier --corner tt -j 1 --at temp=0,85 & ;;
        carrier_schematic) configure carrier; run carrier --corner tt,ss_cold,ff_hot -j 1 --schematic & ;;

        # the converged carrier reading against 320 points a cycle at the setting that the search picks
        converged_check) configure converged; run carrier_check --corner tt,ss_cold,ff_hot -j 3 & ;;

        # the integrator's bias on the steady carrier, 60 ps against 15 ps
        integration) configure integration; run integration --corner tt,ss_cold,ff_hot -j 1 & ;;
        # the crossings of the specification's ranges on the drawn macro: ss with wcs passives at 85 C,
        # ff with bcs passives at 0 C, and ff at 85 C and 1.32 V with wcs passives
        crossing_ss) configure; run edges prbs stress fsk --corner ss_cold --samples 0 -j 2 --at temp=85 & ;;
        crossing_ff_cold) configure; run edges prbs stress fsk --corner ff_hot --samples 0 -j 2 --at temp=0 & ;;
        crossing_ff_wcs) configure crossings; run edges prbs stress fsk --corner ff_hot_wcs --samples 0 -j 2 & ;;
        crossing_amplitude) configure; run amplitude --corner ss_cold --samples 20 -j 2 --at temp=85 & ;;
        crossing_boost_ss) configure_boost; run boost --corner ss_cold -j 1 --at temp=85 & ;;
        crossing_boost_ff_cold) configure_boost; run boost --corner ff_hot -j 1 --at temp=0 & ;;
        crossing_boost_ff_wcs) configure_boost; run boost --corner ff_hot_wcs -j 1 & ;;

        *) echo "budget/run.sh: no run named $name" >&2; exit 2 ;;
    esac
    started=$((started + 1))
    if [ $((started % 4)) -eq 0 ]; then
        wait
    fi
done
wait
