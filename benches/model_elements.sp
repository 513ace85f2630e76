model elements: each coarse source, divider leg and half-unit alone on sum, and each half at full scale for the I-V transresistance
.include $ROOT/benches/model_circuit.inc
velement element 0 0
.include elements.inc
.include nodesets.inc

.control
save v(vdac) i(vsense_p) i(vsense_n)
dc velement 0 @last_element@ 1
if length(v(vdac)) <> @last_element@ + 1
  echo "model_elements: the element sweep stopped"
  quit 1
end
wrdata elements.txt v(vdac) i(vsense_p) i(vsense_n)
.endc
.end
