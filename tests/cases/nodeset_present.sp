nodeset read-back: every nodeset names a net of the extracted line

vdd vdd 0 1.8
xline vdd mid vdd 0 line_extracted
rload mid 0 10k

* The extraction joins the cell and its net with an underscore, as Magic names xc1_sp1.
.subckt line_extracted in out vdd vss
r1 in xc1_sp1 1k
r2 xc1_sp1 out 1k
.ends

.nodeset v(mid)=1.6 v(xline.xc1_sp1)=1.7

.control
set nodesets = ( mid xline.xc1_sp1 )
op
foreach node $nodesets
  let found = v($node)
end
echo "read back"
.endc

.end
