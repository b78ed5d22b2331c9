#!/usr/bin/env bash
# development loop: the analog blocks named in BLOCKS run on transistors, the others behavioural,
# with the divider and the modulator behavioural in one Icarus instance
# usage: benches/dev/loop.sh CORNER "BLOCKS" FOLDER [BAND VCTRL ICP_CODE KV]
set -euo pipefail
corner=$1 blocks=$2 folder=$3
band=${4:-3} vctrl=${5:-0.6} code=${6:-34} kv=${7:-547e6}
root=$(cd "$(dirname "$0")/../.." && pwd)
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models

case $corner in
    typ) mos=tt passive=typ temp=25 vdd=1.2 ;;
    slow) mos=ss passive=wcs temp=125 vdd=1.14 ;;
    fast) mos=ff passive=bcs temp=-40 vdd=1.26 ;;
    *) echo "loop.sh: unknown corner $corner" >&2; exit 2 ;;
esac

mkdir -p "$folder"
folder=$(cd "$folder" && pwd)
iverilog -g2012 -s divider_mash -o "$folder/divider_mash.vvp" "$root/benches/dev/behavioural/divider_mash.sv" "$root/benches/cosim/mash_cosim.sv" "$root/rtl/mash.sv"

{
    echo "* development loop, on transistors: ${blocks:-none}"
    echo ".lib $models/cornerMOSlv.lib mos_$mos"
    echo ".lib $models/cornerRES.lib res_$passive"
    echo ".lib $models/cornerCAP.lib cap_$passive"
    echo ".temp $temp"
    echo ".param vdd=$vdd"
    echo ".include sg13g2_stdcell.spice"
    for block in bias vtoi ring buffer pfd cp filter; do
        if [[ " $blocks " == *" $block "* ]]; then
            echo ".include $root/circuits/$block.sp"
        else
            echo ".include $root/benches/dev/behavioural/$block.sp"
        fi
    done
    cat <<DECK

vsupply vdd 0 {vdd}

* reference 2 ns late, through 50 ohm into a kit inverter
vref ref_source 0 pulse({vdd} 0 2n 100p 100p 12.4n 25n)
rref ref_source ref_gate 50
xref ref_clk ref_gate vdd 0 sg13g2_inv_2

* static controls through their drivers' resistance
vhigh high_source 0 {vdd}
rpll high_source pll_en 1k
rcp high_source cp_en 1k
rclk high_source clk_en 1k
rforce force_mid 0 1k
rforce_low force_low 0 1k
rforce_high force_high 0 1k
$(for bit in 0 1 2; do level=$(( (band >> bit) & 1 )); [ $level = 1 ] && echo "rband$bit high_source band$bit 1k" || echo "rband$bit band$bit 0 1k"; done)
$(for bit in 0 1 2 3 4 5 6; do level=$(( (code >> bit) & 1 )); [ $level = 1 ] && echo "ricp$bit high_source icp$bit 1k" || echo "ricp$bit icp$bit 0 1k"; done)

* analog chain
xbias vdd 0 ref_clk pll_en vrail ivtoi icpref bias
xvtoi vdd 0 vctrl ivtoi ictl pll_en cp_en vtoi
xring vdd 0 ictl band0 band1 band2 ring_out vrail ring
xbuffer vdd 0 ring_out pll_en clk_en clk_out clk_pre clk_ret buffer
xpfd vdd 0 ref_clk clk_div cp_en up upb dn dnb pfd
xcp vdd 0 up upb dn dnb cp_en icpref icp0 icp1 icp2 icp3 icp4 icp5 icp6 vctrl pll_en cp
xfilter vdd 0 vctrl force_mid force_low force_high filter
cload clk_out 0 100f
xload_ret ret_load clk_ret vdd 0 sg13g2_inv_1

* divider and modulator
.model clock_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
.model code_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p
.model divider d_cosim simulation="ivlng" delay=20p
+ sim_args=["$folder/divider_mash.vvp" "+int=24" "+frac=40960" "+frac_step=42598" "+step_ns=3000"]
aclock [clk_pre pll_en] [clk_pre_d rst_d] clock_in
adivider [clk_pre_d rst_d] [div_d n0_d n1_d n2_d n3_d n4_d] divider
aout [div_d n0_d n1_d n2_d n3_d n4_d] [div_b n0 n1 n2 n3 n4] code_out
xdiv clk_div div_b vdd 0 sg13g2_buf_2

.ic v(xfilter.c1)=$vctrl v(vctrl)=$vctrl
.options method=trap
.control
save v(ref_clk) v(clk_div) v(vctrl) v(n0) v(n1) v(n2) v(n3) v(n4) v(vdd) i(vsupply)
tran 20p 6u 0 20p
let ratio = (v(n0) + 2 * v(n1) + 4 * v(n2) + 8 * v(n3) + 16 * v(n4)) / v(vdd)
wrdata $folder/lock.txt v(ref_clk) v(clk_div) ratio v(vdd) i(vsupply)
wrdata $folder/vctrl.txt v(vctrl)
.endc
.end
DECK
} > "$folder/deck.sp"

cd "$folder"
start=$(date +%s)
ngspice -b deck.sp > run.log 2>&1
echo "$(( $(date +%s) - start ))" > cpu.txt
echo "$vdd" > vdd.txt
if grep -v "frequency 0 is not positive" run.log | grep -q "Error\|error:"; then
    grep -m3 "Error\|error:" run.log >&2
    exit 1
fi
printf 'band %s\nvctrl %s\nfrequency 985e6\nkv %s\nicp_code %s\n' "$band" "$vctrl" "$kv" "$code" > search.txt
"$root/build/bin/lock_bench" --measure-only "$folder"
