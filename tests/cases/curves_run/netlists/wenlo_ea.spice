* wenlo_ea, extracted
