* wenlo_core, schematic
