#!/usr/bin/env bash
# Break the measurement code one way at a time, in a copy, and check that pytest fails.
# Usage, from the project root: bash tests/mutants.sh [python]
set -u
python=${1:-python3}
# the copy runs elsewhere, so a relative interpreter path must be made absolute
case $python in */*) python="$(cd "$(dirname "$python")" && pwd)/$(basename "$python")";; esac
work=$(mktemp -d)
missed=0
total=0
# the measurement and model tests only: the others need the built netlists
cases="tests/test_thd.py tests/test_settling.py tests/test_post.py tests/test_loopgain.py tests/test_tracking.py tests/test_wakeup.py tests/test_blockfit.py tests/test_model.py tests/test_codes.py"
# the code tests read each code's settings from benches/codes
copy() { rm -rf "$work" && mkdir -p "$work/benches" && cp -r lipzero tests "$work"/ && cp -r benches/codes "$work/benches/"; }

# a copy that fails unbroken would make every mutant look caught
copy
(cd "$work" && $python -m pytest -q -x $cases >/dev/null 2>&1) || { echo "the unbroken copy fails its tests"; rm -rf "$work"; exit 2; }

run() { desc=$1; file=$2; from=$3; to=$4
  total=$((total + 1))
  copy
  # a break whose pattern is gone is a fault of this script, never a caught mutant
  python3 - "$file" "$from" "$to" "$work" <<'PY' || { echo "PATTERN NOT FOUND: $desc"; missed=$((missed + 1)); return; }
import sys; p=sys.argv[4]+'/'+sys.argv[1]; s=open(p).read()
assert sys.argv[2] in s, ("pattern not found", sys.argv[2]); open(p,'w').write(s.replace(sys.argv[2], sys.argv[3], 1))
PY
  (cd "$work" && $python -m pytest -q -x $cases >/dev/null 2>&1) && { echo "MISSED: $desc"; missed=$((missed + 1)); } || echo "caught: $desc"; }
run "thd factor 2" lipzero/thd.py "distortion = np.sqrt(np.sum(spectrum[bins[1:]] ** 2)) * 2" "distortion = np.sqrt(np.sum(spectrum[bins[1:]] ** 2)) * 4"
run "thd dead check removed" lipzero/thd.py "if fundamental < min_amplitude:" "if False:"
run "settle rise/fall swapped" lipzero/post.py "(rises if step > 0 else falls)" "(falls if step > 0 else rises)"
run "settle worst as min" lipzero/post.py 'return max(rises), max(falls)' 'return min(rises), max(falls)'
run "settle step check removed" lipzero/settling.py "if abs(moved - step) > abs(step) * step_error:" "if False:"
run "settle end-in-band removed" lipzero/settling.py "if outside[-1] or np.any(outside[t >= end - final_span]):" "if False:"
run "edge size from its first large move" lipzero/settling.py "edges.append((time[start], stimulus[after] - before))" "edges.append((time[start], stimulus[after] - stimulus[first]))"
run "settle band factor 2" lipzero/post.py "SETTLE_BAND = 0.0005 * SETTLE_STEP" "SETTLE_BAND = 0.001 * SETTLE_STEP"
run "thd window on the start-up" lipzero/post.py "THD_SKIP = 2" "THD_SKIP = 1"
run "sampling dead-driver check removed" lipzero/post.py "if abs(vout[before] - output) > SAMPLE_LEVEL_ERROR" "if False and abs(vout[before] - output) > SAMPLE_LEVEL_ERROR"
run "sampling band factor 2" lipzero/post.py "settled = settling_time(time, held, edge, end, output - reset, SETTLE_BAND)" "settled = settling_time(time, held, edge, end, output - reset, 2 * SETTLE_BAND)"
run "wake never-slept check removed" lipzero/wakeup.py "if abs(asleep - final) < asleep_distance:" "if False:"
run "wake did-not-wake check removed" lipzero/wakeup.py "if abs(final - expected) > final_error:" "if False:"
run "wake factor 2" lipzero/wakeup.py "return t[last + 1] - release" "return 2 * (t[last + 1] - release)"
run "pm sign check removed" lipzero/loopgain.py "if abs(phase[0]) > 45:" "if False:"
run "pm worst as max" lipzero/loopgain.py "return min(margins)" "return max(margins)"
run "pm 180 minus" lipzero/loopgain.py "margins.append(180.0 + crossing_phase)" "margins.append(180.0 - crossing_phase)"
run "middlebrook sign" lipzero/loopgain.py "return (tv * ti - 1) / (tv + ti + 2)" "return (tv * ti + 1) / (tv + ti + 2)"
run "tracking zero sign" lipzero/tracking.py "delay = cc * (rz - 1 / gm6)" "delay = cc * (rz + 1 / gm6)"
run "tracking p2 factor" lipzero/tracking.py "pole = gm6 * cc / (c1 * cc + c1 * c2 + cc * c2)" "pole = gm6 * cc / (c1 * cc + c1 * c2 + 2 * cc * c2)"
run "tracking error sign" lipzero/tracking.py "return lead - np.degrees(np.arctan(omega / pole))" "return np.degrees(np.arctan(omega / pole)) - lead"
run "tracking run check removed" lipzero/tracking.py "if np.any(np.abs(determinant) < 1e-9 * scale):" "if False:"
run "post loop abs removed" lipzero/post.py "abs(tracking['error_deg'])" "tracking['error_deg']"
run "edges merge removed" lipzero/settling.py "if time[index] - time[groups[-1][1] + 1] < gap:" "if False:"
run "reader NaN check removed" lipzero/spicedata.py "if not np.all(np.isfinite(data)):" "if False:"
run "model noise factor 2" lipzero/model/figures.py 'power = _white(params) * (high_hz - low_hz)' 'power = 2 * _white(params) * (high_hz - low_hz)'
run "model noise gain inverted" lipzero/model/figures.py 'return (source + feedback) / feedback' 'return (source + feedback) / source'
run "model Rf noise unscaled" lipzero/model/figures.py 'thermal = 4 * noise["kt"] * (source + source ** 2 / feedback)' 'thermal = 4 * noise["kt"] * (source + feedback)'
run "model switch noise left out" lipzero/model/figures.py 'at_pair = noise["white"] + 4 * noise["kt"] * (n["r_vref"] + n["ron"])' 'at_pair = noise["white"] + 4 * noise["kt"] * n["r_vref"]'
run "model string split at the wrong tap" lipzero/model/figures.py 'return n["rs"] + sum(n["segments"][:tap + 1]), sum(n["segments"][tap + 1:])' 'return n["rs"] + sum(n["segments"][:tap]), sum(n["segments"][tap:])'
run "model tap of the mirrored code" lipzero/model/parameters.py 'return len(TAPS) - 1 - int(network["code"])' 'return int(network["code"])'
run "model source resistance on every segment" lipzero/model/driver.py 'series = n["rs"] if number == 0 else 0.0' 'series = n["rs"]'
run "model voltage coefficient along the string" lipzero/model/driver.py 'towards_tap = 1.0 if number <= self.tap else -1.0' 'towards_tap = 1.0'
run "model switch current left on its tap" lipzero/model/driver.py '- (b["i_switch"] if number == self.tap else 0.0)' '- 0.0'
run "model input for a gain of 2" lipzero/model/figures.py 'ideal = n["vref"] - (vout - n["vref"]) / n["gain"]' 'ideal = n["vref"] - (vout - n["vref"]) / 2'
run "model THD amplitude for a gain of 2" lipzero/model/figures.py 'amplitude = amplitude_vpp / (2 * n["gain"])' 'amplitude = amplitude_vpp / 4'
run "model settle steps short at the pin" lipzero/model/figures.py 'inputs = [_input_for(params, level, scale) for level in levels]' 'inputs = [_input_for(params, level) for level in levels]'
run "model settle band of a 0.5 V step" lipzero/model/figures.py 'band = SETTLE_SHARE * params["network"]["vout_step"]' 'band = 250e-6'
run "model output-stage law halved" lipzero/model/laws.py 'return self.law_table((u - self.line(x)) / self.delta_scale, x)' 'return self.law_table((u - self.line(x)) / self.delta_scale, x) / 2'
run "model settle edges swapped" lipzero/model/figures.py '(rises if change > 0 else falls).append(settled)' '(falls if change > 0 else rises).append(settled)'
run "model finite check removed" lipzero/model/parameters.py 'if not math.isfinite(value):' 'if False:'
run "model unit check removed" lipzero/model/parameters.py 'if params.get("units") != UNITS:' 'if False:'
run "model pull-up clamp removed" lipzero/model/laws.py 'return law + i7 / CUTOFF_SHARPNESS * softplus_excess(CUTOFF_SHARPNESS * (law + i7) / i7)' 'return law'
run "codes settle band factor 2" lipzero/codes.py "settling_time(time, output, edge, end, step, SETTLE_FRACTION * nominal)" "settling_time(time, output, edge, end, step, 2 * SETTLE_FRACTION * nominal)"
run "codes settle step check removed" lipzero/codes.py "if abs(abs(step) - nominal) > 0.02 * nominal:" "if False:"
run "codes settle rise/fall swapped" lipzero/codes.py "(rises if step > 0 else falls).append(settled)" "(falls if step > 0 else rises).append(settled)"
run "codes transfer at a fixed gain" lipzero/codes.py "ideal = (1 + gain) * np.asarray(vref) - gain * np.asarray(vin)" "ideal = 3 * np.asarray(vref) - 2 * np.asarray(vin)"
run "codes loop worst level dropped" lipzero/codes.py 'LOOP_LEVELS = ["low", "mid", "high"]' 'LOOP_LEVELS = ["low", "mid"]'
run "codes gain change guard removed" lipzero/codes.py "falls[0] - CHANGE_GUARD" "falls[0]"
run "codes gain change band on the old level" lipzero/codes.py "low - high, SETTLE_FRACTION * low)" "low - high, SETTLE_FRACTION * high)"
run "model Mz mean level sign" lipzero/model/laws.py 'return self.law((u + uc) / 2 / self.s_span, (u - uc) / self.d_span)' 'return self.law((u - uc) / 2 / self.s_span, (u - uc) / self.d_span)'
run "model gate-drain charge sign" lipzero/model/laws.py 'return -self.charge((vout - u - self.center) / self.half_span)' 'return self.charge((vout - u - self.center) / self.half_span)'
run "model lead capacitor sign at its tap" lipzero/model/driver.py '*[own * tap + lead * (tap - vout) + held' '*[own * tap + lead * (tap + vout) + held'
run "model string capacitance across a segment dropped" lipzero/model/parameters.py 'return near + shared, far + shared, -shared' 'return near, far, 0.0'
run "codes gain change levels at one gain" lipzero/codes.py 'gain = CHANGE_GAINS[code]' 'gain = 2'
run "codes gain change step from the pins' levels" lipzero/codes.py 'high, low = string["11"], string["00"]' 'high, low = ideal["11"], ideal["00"]'
run "model lead capacitors off vout" lipzero/model/driver.py 'leads = sum(lead * (vout - tap) for lead, tap in zip(n["lead"], taps))' 'leads = 0.0'
run "model tap capacitance check removed" lipzero/model/parameters.py 'if lead + own <= 0 and network["c_unit"] <= 0:' 'if False:'
run "blockfit first-stage delay sign" lipzero/blockfit.py '"tau1": at_crossover(np.tan(-np.angle(gm1)) / omega),' '"tau1": at_crossover(np.tan(np.angle(gm1)) / omega),'
run "blockfit tanh cubic sign" lipzero/blockfit.py 'cubic / gm1 + gm1 ** 2 / (3 * i5 ** 2)' 'cubic / gm1 - gm1 ** 2 / (3 * i5 ** 2)'
run "blockfit plateau check removed" lipzero/blockfit.py 'or np.max(ends) > 0.05 * gm1:' 'and False:'
run "blockfit output law off its line" lipzero/blockfit.py 'departure = u - np.polynomial.polynomial.polyval(x, line)' 'departure = u'
run "blockfit Miller capacitor check removed" lipzero/blockfit.py 'if abs(back - result["cc"]) > 0.01 * result["cc"]:' 'if False:'
run "blockfit Mz conductance scaled wrong" lipzero/blockfit.py 'conductance = table[0, 1] / d_span' 'conductance = table[0, 1] * d_span'
run "blockfit string current past the tap" lipzero/blockfit.py 'current = into["vin"] if number <= tap else into["vin"] + into["inn"]' 'current = into["vin"]'
run "blockfit switch read at the first tap" lipzero/blockfit.py 'ron = slope_resistance(voltages["inn"] - voltages[STRING_TAPS[tap]], into["inn"])' 'ron = slope_resistance(voltages["inn"] - voltages[STRING_TAPS[0]], into["inn"])'
run "blockfit network leak check removed" lipzero/blockfit.py 'if leak > 1e-4 * np.max(np.abs(into["vin"])):' 'if False:'
run "blockfit lead sign at the tap" lipzero/blockfit.py 'balance(known, [(f"c_{name}", v[name]), (f"lead_{name}", v[name] - v["vout"])], name)' 'balance(known, [(f"c_{name}", v[name]), (f"lead_{name}", v["vout"] - v[name])], name)'
run "blockfit network misfit check removed" lipzero/blockfit.py 'if not capacitive > 0 or rms(left.imag) > misfit * capacitive:' 'if False:'
run "blockfit network resistive check removed" lipzero/blockfit.py 'if rms(left.real) > resistive_misfit * resistive:' 'if False:'
run "modelbench header code count unchecked" lipzero/modelbench.py 'if len(found) != 1:' 'if not found:'
run "modelbench code settings unchecked" lipzero/modelbench.py 'if abs(settings[name] - value) > 1e-9:' 'if False:'
run "blockfit flicker slope fixed" lipzero/blockfit.py 'return np.log(np.exp(white) + np.exp(flicker) / f ** slope) - np.log(spectrum)' 'return np.log(np.exp(white) + np.exp(flicker) / f) - np.log(spectrum)'
run "tracking M6 coupling sign" lipzero/tracking.py 'return ycc * (run["vout"] - run["vc"]) + 1j * omega * cdg * (run["vout"] - run["v1"])' 'return ycc * (run["vout"] - run["vc"]) - 1j * omega * cdg * (run["vout"] - run["v1"])'
rm -rf "$work"
echo "$((total - missed)) of $total mutants caught, $missed missed"
exit $((missed > 0))
