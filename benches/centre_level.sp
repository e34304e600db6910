* input level that puts trunk at the centre of the cell span, 0.26 V
*
* The including deck sets, in a .control block ahead of this .include:
*   centre_source  the input source, swept by its dc value (vin, vsrc)
*   centre_node    the buffer output (trunk, xtop.trunk), which the deck saves
* Afterwards centre_v holds the input level in V, the source's dc value stands at it, and
* the operating point at that level is the current plot. ngspice quits with exit code 1
* when no level within 1 mV is found.

.control
if $?centre_source eq 0 or $?centre_node eq 0
  echo "centre level: the deck must set centre_source and centre_node"
  quit 1
end

dc $centre_source 0.3 1.3 0.002
let centre_found = -1
meas dc centre_found when v($centre_node)=0.26
if centre_found lt 0
  echo "centre level: the sweep never reaches 0.26 V"
  quit 1
end
set centre_v = "$&centre_found"

* A sweep point that fails to converge can come back with the operating point's level and
* fake a crossing (seen at fs_cold), so the level is checked by operating points of its own.
alter $centre_source dc = $centre_v
op
let centre_miss = v($centre_node) - 0.26
foreach centre_try 1 2 3 4
  if abs(centre_miss) le 1e-3
    break
  end
  let centre_next = $centre_v - centre_miss / 0.8
  set centre_v = "$&centre_next"
  alter $centre_source dc = $centre_v
  op
  let centre_miss = v($centre_node) - 0.26
end
if abs(centre_miss) gt 1e-3
  echo "centre level: no input level puts $centre_node within 1 mV of 0.26 V"
  quit 1
end
echo "centre level: $centre_v V"
.endc
