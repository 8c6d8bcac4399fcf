include = "tests/cases/no_such_file.toml"
