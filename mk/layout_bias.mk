.PHONY: layout-bias

layout-bias: build/layout/kabru_bias.gds

# magic returns 0 after a script error and reads stdin, so stdin is closed
# and the GDS is removed first and checked after
build/layout/kabru_bias.gds: layout/kabru_bias.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $< \
		< /dev/null > build/layout/kabru_bias.log 2>&1
	@test -f $@ || { echo "magic made no $@, see build/layout/kabru_bias.log"; exit 1; }
