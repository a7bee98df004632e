include = "tests/cases/tables/mux4_limits.toml"
