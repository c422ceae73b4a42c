# MODEL, BURST SCHEDULES AND STRETCH ROWS
MODEL_RUN := build/signoff/babuwb.sim.model/spec/model

.PHONY: model bursts flatness

model: build deps
	signoff sim $(CONFIG) model

# A corner that fails is written into the table as FAILED, so the model run's status is kept for the end
bursts: build deps
	mkdir -p runs
	signoff sim $(CONFIG) model -j 5 > build/bursts.log 2>&1; echo $$? > build/bursts.status
	tail -n 3 build/bursts.log
	$(PYTHON) -m babuwb.bursts $(MODEL_RUN) runs/bursts.txt runs/sensitivity_lead.csv
	test "$$(cat build/bursts.status)" = 0

flatness: build deps
	mkdir -p runs
	signoff sim $(CONFIG) sparams --corner tt --samples 0 | tee build/flatness.log
	echo "# Written by make flatness on $$(date -u +%F): S21 over 3.1 to 5.0 GHz, extracted core, tt" > runs/flatness.txt
	grep -E 'row flatness' build/flatness.log >> runs/flatness.txt
