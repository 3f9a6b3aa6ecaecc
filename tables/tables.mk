#------------------------------------------------------------------------------
# tables.mk  sizing tables from the kit models
#------------------------------------------------------------------------------

.PHONY: tables mismatch-table

tables:
	python3 tables/generate.py

mismatch-table:
	python3 tables/mismatch.py
