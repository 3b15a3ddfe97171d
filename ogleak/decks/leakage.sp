* ogleak leakage session @CELL@ @PROCESS@
.option scale=1e-6
@MODELS@
.include "@NETLIST@"
.option gmin=@GMIN@ abstol=1e-16

xdut @PORTS@ @CELL@
@SOURCES@

.control
set num_threads=1
set numdgt=12
* a floating node between off devices moves Newton by more than the default 1 uV per step
option vntol=1e-2
foreach vdd @SUPPLIES@
  let halfvdd = $vdd / 2
  set half = $&halfvdd
@SUPPLY@
  foreach celsius @TEMPERATURES@
    option temp=$celsius
@STATES@
  end
end

* settling sample
option abstol=1e-17
@SETTLE@
* transients follow, sent one edge at a time
option vntol=1e-6
@RESETS@
option abstol=1e-16 noinit
echo "ogleak done"
.endc
.end
