* ogleak leakage session @CELL@ @PROCESS@
.option scale=1e-6
.lib "@MODELS@" @PROCESS@
.include "@NETLIST@"
.option gmin=@GMIN@ abstol=1e-16

xdut @PORTS@ @CELL@
@SOURCES@

.control
set num_threads=1
set numdgt=12
foreach vdd @SUPPLIES@
  alter vvpwr dc=$vdd
  alter vvpb dc=$vdd
  foreach celsius @TEMPERATURES@
    option temp=$celsius
@STATES@
  end
end

* settling sample
option abstol=1e-17
@SETTLE@
* transients follow, sent one edge at a time
option abstol=1e-16 noinit
echo "ogleak done"
.endc
.end
