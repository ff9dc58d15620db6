.. ---------------------------------------------------------------------------
.. datasheet_tables.rst  generated tables of the datasheet
.. ---------------------------------------------------------------------------

No sign-off run has fed these tables yet. ``make datasheet RUN=build/signoff/tacrx``
writes them from the report and the model runs of a whole ``signoff run`` of
``signoff/tacrx.toml`` made on a clean commit.
