# gm/ID and gate-delay tables (about a minute on one core)
tables:
	cd .. && python3 sizing/gen_tables.py

.PHONY: tables
