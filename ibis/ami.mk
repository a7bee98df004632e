# IBIS-AMI transmit FFE, built beside the .ibs
AMI_LIBRARY = build/ibis/inseries_tx.so
AMI_PARAMETERS = build/ibis/inseries_tx.ami
AMI_CXX = g++
AMI_CXXFLAGS = -O2 -fPIC -shared -std=c++17 -Wall -Wextra

.PHONY: ami
ami: $(AMI_LIBRARY) $(AMI_PARAMETERS)

$(AMI_LIBRARY): ibis/ami/inseries_tx.cpp ibis/ami.mk
	mkdir -p $(dir $@)
	$(AMI_CXX) $(AMI_CXXFLAGS) -o $@ $<

$(AMI_PARAMETERS): ibis/inseries_tx.ami
	mkdir -p $(dir $@)
	cp $< $@
