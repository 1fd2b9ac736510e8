* sp_int2
