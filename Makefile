PYTHON ?= python3
CONFIG := signoff/channel.toml
TYPICAL := ac func offset noise loops startup supply cmrr drift

.PHONY: test typical signoff validate clean

test: validate
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

validate:
	signoff validate $(CONFIG)
	signoff validate signoff/channel.limits.toml

typical:
	@status=0; for bench in $(TYPICAL); do \
		signoff sim $(CONFIG) $$bench --corner tt || status=1; \
	done; exit $$status

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
