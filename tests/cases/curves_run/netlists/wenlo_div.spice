* wenlo_div, extracted
