.PHONY: layout-ring

layout-ring: build/layout/kabru_ring.gds

# magic exits 0 when its script fails and waits on stdin, so stdin is closed,
# the old GDS is removed and the new one must exist afterwards
build/layout/kabru_ring.gds: layout/kabru_ring.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $< \
		< /dev/null > build/layout/kabru_ring.log 2>&1
	@test -f $@ || { echo "magic made no $@, see build/layout/kabru_ring.log"; exit 1; }
