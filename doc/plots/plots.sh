#!/bin/sh
# Draws the datasheet plots into doc/ from fresh runs under build/plots.
# Usage: doc/plots/plots.sh [-d] [PLOT...], where PLOT is one of $plots below (all by default)
# and -d draws from the runs already under build/plots.
# A plot is added with a function plot_NAME, its gnuplot script and an entry in $plots.
set -eu
cd "$(dirname "$0")/../.."

signoff=${SIGNOFF:-signoff}
config=signoff/pocalis.toml
runs=build/plots
plots="ac tran noise step thd multitone"
fresh=yes
simulated=
if [ "${1:-}" = -d ]; then
	fresh=no
	shift
fi

# simulate NAME CORNERS BENCH...: one signoff run folder per plot
simulate() {
	name=$1
	corners=$2
	shift 2
	[ "$fresh" = yes ] || return 0
	case " $simulated " in *" $name "*) return 0 ;; esac
	simulated="$simulated $name"
	mkdir -p "$runs"
	echo "plots: simulating $* at $corners"
	if ! "$signoff" sim "$config" "$@" --corner "$corners" --samples 0 -j 2 --out "$runs/$name" > "$runs/$name.log" 2>&1; then
		echo "plots: note: signoff sim exited with an error, see $runs/$name.log"
	fi
}

# every data file that a plot reads must be there
need() {
	for file in "$@"; do
		if [ ! -s "$file" ]; then
			echo "plots: $file is missing or empty, see the run's log" >&2
			exit 1
		fi
	done
}

draw() {
	script=$1
	output=$2
	shift 2
	gnuplot -e "output='$output'" "$@" "doc/plots/$script"
	need "$output"
	echo "plots: wrote $output"
}

plot_ac() {
	simulate ac tt,slow,fast ac_a ac_b
	for bench in ac_a ac_b; do
		for corner in tt slow fast; do
			need "$runs/ac/spec/$bench/$corner/ac.dat"
		done
	done
	draw ac.gp doc/ac_response.png -e "runs='$runs/ac/spec'"
}

plot_tran() {
	simulate tran tt tran_a
	need "$runs/tran/spec/tran_a/tt/tran.dat" "$runs/tran/spec/tran_a/tt/stim.dat"
	draw tran.gp doc/tran_f0.png -e "run='$runs/tran/spec/tran_a/tt'"
}

plot_noise() {
	simulate noise tt noise
	need "$runs/noise/spec/noise/tt/noise.dat"
	draw noise.gp doc/noise_input.png -e "run='$runs/noise/spec/noise/tt'"
}

plot_step() {
	simulate step tt range_step
	need "$runs/step/spec/range_step/tt/step.dat"
	draw step.gp doc/range_step.png -e "run='$runs/step/spec/range_step/tt'"
}

# from the committed record; make thd-level simulates it afresh (about 40 minutes)
plot_thd() {
	need records/thd_level.txt
	draw thd.gp doc/thd_level.png -e "record='records/thd_level.txt'"
}

plot_multitone() {
	simulate model tt model
	need "$runs/model/spec/model/tt/multitone_a.dat"
	draw multitone.gp doc/multitone.png -e "run='$runs/model/spec/model/tt'"
}

command -v gnuplot > /dev/null || { echo "plots: gnuplot is not installed (Debian: gnuplot-nox)" >&2; exit 1; }
command -v "$signoff" > /dev/null || { echo "plots: $signoff is not installed" >&2; exit 1; }

for plot in ${*:-$plots}; do
	case " $plots " in
	*" $plot "*) "plot_$plot" ;;
	*) echo "plots: no plot named $plot (known: $plots)" >&2; exit 1 ;;
	esac
done
