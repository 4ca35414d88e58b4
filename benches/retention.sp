* Anicol retention: the array held with the periphery powered down, then every cell compared
.include ../spice/anicol_levels.sp
.include generated/retention_stim.sp
.include generated/retention_ic.sp
.include generated/retention_probes.sp

vdd VDD 0 {vdd}
vss VSS 0 0

* powered down from the start, with RST_N high and the other pins low
vpd pd_src 0 {vdd}
rpd pd_src PD 500
vrst rst_src 0 {vdd}
rrst rst_src RST_N 500
rovr TRIM_OVR 0 500
rtrim3 TRIM3 0 500
rtrim2 TRIM2 0 500
rtrim1 TRIM1 0 500
rtrim0 TRIM0 0 500

xdut CLK RST_N CS WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 PD TRIM_OVR TRIM0 TRIM1 TRIM2 TRIM3
+ Q0 Q1 Q2 Q3 DONE CODE0 CODE1 CODE2 CODE3 VDD VSS anicol

cq0 Q0 0 20f
cq1 Q1 0 20f
cq2 Q2 0 20f
cq3 Q3 0 20f
cdone DONE 0 20f
ccode0 CODE0 0 20f
ccode1 CODE1 0 20f
ccode2 CODE2 0 20f
ccode3 CODE3 0 20f

* mean supply current over the last 200 ns
.meas tran retention_avg avg i(vdd) from={tpd - 200n} to={tpd - 1n}
.meas tran current_ua param='-retention_avg * 1e6'
* DONE must stay low while the periphery is down
.meas tran done_pd max v(done) from=10n to={tpd}
.meas tran done_pd_mv param='done_pd * 1e3'

.control
set num_threads=1
save $cells i(vdd) v(done)
run
rusage all
* every cell at the snapshot time; a measurement that fails leaves its line without a value
echo "time node value" > cells.dat
foreach when $snapshot_times
  foreach node $cells
    unlet snap
    meas tran snap find v($node) at=$when > /dev/null
    echo "$when $node $&snap" >> cells.dat
  end
end
quit
.endc
.end
