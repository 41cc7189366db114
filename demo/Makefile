# `make -C demo` runs the demonstrator from the repository root (see demo.mk).
demo:
	$(MAKE) -C .. -f demo/demo.mk demo
clean:
	$(MAKE) -C .. -f demo/demo.mk demo-clean
.PHONY: demo clean
