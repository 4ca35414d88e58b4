* Anicol checkerboard: reset, calibration, a checkerboard and its inverse through 16 words
.include ../spice/anicol_levels.sp
.include generated/checkerboard_stim.sp
.include generated/checkerboard_ic.sp

vdd VDD 0 {vdd}
vss VSS 0 0

* static pins: powered, searched reference
rpd PD 0 500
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

.include generated/checkerboard_probes.sp

.control
save $probes $cells
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata checkerboard.dat $probes
* every cell at each snapshot time only; a measurement that fails leaves its line without a value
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
