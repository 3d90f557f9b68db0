.PHONY: layout-ring layout-bias

layout-ring: build/layout/kabru_ring.gds
layout-bias: build/layout/kabru_bias.gds

# magic exits 0 when its script fails and waits on stdin, so stdin is closed,
# the old GDS is removed and the new one must exist afterwards
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $< \
		< /dev/null > build/layout/$*.log 2>&1
	@test -f $@ || { echo "magic made no $@, see build/layout/$*.log"; exit 1; }
