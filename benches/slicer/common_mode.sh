# the CTLE output common mode at the corner, from the front end's own operating point with the
# line idle and the outputs on their lane wires; sourced with root set, writes frontend_op.sp and
# frontend_op.log in the current folder and prints the common mode in volts
ctle_common_mode() {
    local boost bit vcm
    boost=$(< "$root/benches/lane/boost_code")
    {
        echo "front end operating point"
        echo ".include $SIGNOFF_HEADER"
        echo ".include $SIGNOFF_NETLIST"
        echo ".include $root/circuits/rx_frontend.sp"
        echo "Vsupply vdd 0 {vdd}"
        for bit in 0 1 2; do
            if (( (boost >> bit) & 1 )); then echo "Vb$bit b$bit 0 {vdd}"; else echo "Vb$bit b$bit 0 0"; fi
        done
        # common offset code 64, where the front end has one
        if awk '/^\.subckt rx_frontend /{on = 1} on && !/^\.subckt/ && !/^\+/{exit} on' "$root/circuits/rx_frontend.sp" |
            grep -Eq '(^|[ +])c0( |$)'; then
            for bit in 0 1 2 3 4 5; do echo "Vc$bit c$bit 0 0"; done
            echo "Vc6 c6 0 {vdd}"
            echo "Xfrontend padp padn outp outn b0 b1 b2 c0 c1 c2 c3 c4 c5 c6 vdd 0 rx_frontend"
        else
            echo "Xfrontend padp padn outp outn b0 b1 b2 vdd 0 rx_frontend"
        fi
        echo "Cwirep outp 0 {8f*wscale*cscale}"
        echo "Cwiren outn 0 {8f*wscale*cscale}"
        echo ".control"
        echo "op"
        echo "let common_mode = (v(outp) + v(outn)) / 2"
        echo 'echo "ctle_common_mode_v = $&common_mode"'
        echo ".endc"
        echo ".end"
    } > frontend_op.sp
    ngspice -b frontend_op.sp > frontend_op.log 2>&1 || { echo "front end operating point failed, see frontend_op.log" >&2; return 1; }
    vcm=$(awk '$1 == "ctle_common_mode_v" { print $3 }' frontend_op.log | tail -n 1)
    awk -v v="$vcm" 'BEGIN { exit !(v > 0.3 && v < 0.7) }' ||
        { echo "no plausible CTLE common mode in frontend_op.log (read '$vcm')" >&2; return 1; }
    echo "$vcm"
}
