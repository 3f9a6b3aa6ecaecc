#------------------------------------------------------------------------------
# tables.mk  sizing tables from the kit models
#------------------------------------------------------------------------------

.PHONY: tables

tables:
	python3 tables/generate.py
