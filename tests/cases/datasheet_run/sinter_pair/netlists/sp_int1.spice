* sp_int1, extracted
