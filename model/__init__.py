"""Error model of the grey-well p-well sensor."""
