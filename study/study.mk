# the study's runs, outside CI; each record is the printout of one signoff sim after a first line
# that names the command, and study/analyse.py reads the records into the tables of doc/study.md;
# a record that exists is not run again, so delete it to repeat its runs. signoff sim exits 1 when
# a run fails, as it does where a ratio stops the ring, so a printout that ends is kept

STUDY_JOBS ?= $(CORES)
STUDY = study/study.toml
RECORDS := study/records
comma := ,

# $(1) record name, $(2) size, $(3) the configuration and the rest of the signoff sim command
define record
	mkdir -p $(RECORDS)
	echo "# signoff sim $(3) -D size=$(2)" > $(RECORDS)/$(1).txt.tmp
	signoff sim $(3) -D size=$(2) -j $(STUDY_JOBS) --out build/study/runs/$(1) >> $(RECORDS)/$(1).txt.tmp \
	  || tail -n 1 $(RECORDS)/$(1).txt.tmp | grep -q '^Not a sign-off'
	mv $(RECORDS)/$(1).txt.tmp $(RECORDS)/$(1).txt
endef

LEVELS_17 := 0.2,0.25,0.3,0.35,0.4,0.45,0.5,0.55,0.6,0.65,0.7,0.75,0.8,0.85,0.9,0.95,1.0
LEVELS_9 := 0.2,0.3,0.4,0.5,0.6,0.7,0.8,0.9,1.0
VRING_TT := 0.55,0.575,0.6,0.625,0.65,0.675,0.7,0.725,0.75,0.775,0.8,0.825,0.85,0.875,0.9,0.925,0.95,0.975,1.0,1.025,1.05,1.075,1.1,1.125,1.15,1.175,1.2,1.225,1.25
VRING_COLD := 0.45,0.475,0.5,0.525,0.55,0.575,0.6,0.625,0.65,0.675,0.7,0.725,0.75,0.775,0.8,0.825,0.85,0.875,0.9,0.925,0.95,0.975,1.0,1.025,1.05,1.075,1.1
VRING_17 := 0.6,0.6375,0.675,0.7125,0.75,0.7875,0.825,0.8625,0.9,0.9375,0.975,1.0125,1.05,1.0875,1.125,1.1625,1.2
IRING_17 := 60u,120u,180u,240u,300u,360u,420u,480u,540u,600u,660u,720u,780u,840u,900u,960u,1020u
SPEC_CORNERS := tt,ss,ff

# ratios R1/R2 at about equal noise, as s series groups of p unit fingers for R1 and for R2
RATIOS := 0.25 0.5 0.75 1 1.5 2 2.5 3 4
RATIOS_X4 := 0.5 1 1.5 2 3
RATIO_0.25 := --at s1=1 --at p1=2 --at s2=2 --at p2=1
RATIO_0.5 := --at s1=1 --at p1=2 --at s2=1 --at p2=1
RATIO_0.75 := --at s1=3 --at p1=7 --at s2=4 --at p2=7
RATIO_1 := --at s1=3 --at p1=8 --at s2=3 --at p2=8
RATIO_1.5 := --at s1=3 --at p1=10 --at s2=1 --at p2=5
RATIO_2 := --at s1=1 --at p1=4 --at s2=1 --at p2=8
RATIO_2.5 := --at s1=1 --at p1=5 --at s2=2 --at p2=25
RATIO_3 := --at s1=3 --at p1=16 --at s2=1 --at p2=16
RATIO_4 := --at s1=1 --at p1=7 --at s2=1 --at p2=28

.PHONY: study-cells study-control study-ratio-x4 study-ratio-x8 study-crossings study-pair study-powerup study-lower

# vco_ring at the 4x size of the delay cell and at twice that
study-cells: glade
	$(GLADE) prim ring --stages 15 --wn 1.2 --wp 2.4 --wn-aux 0.6 --wp-aux 1.2 --name vco_ring -o build/study/x4/vco_ring
	$(GLADE) prim ring --stages 15 --wn 2.4 --wp 4.8 --wn-aux 1.2 --wp-aux 2.4 --name vco_ring -o build/study/x8/vco_ring
	$(GLADE) prim ring --stages 15 --wn 2.4 --wp 4.8 --wn-aux 1.2 --wp-aux 2.4 --name ring -o build/study/x8/ring

study-control: $(addprefix $(RECORDS)/,voltage_x8_tt.txt voltage_x8_ss_cold_low.txt voltage_x8_tt_schematic.txt \
	current_x8_tt.txt current_x8_tt_schematic.txt resistive_x8_tt.txt resistive_x8_tt_schematic.txt)

study-ratio-x4: $(foreach ratio,$(RATIOS_X4),$(RECORDS)/ratio_x4_$(ratio).txt $(RECORDS)/headroom_x4_$(ratio).txt)

study-ratio-x8: $(foreach ratio,$(RATIOS),$(RECORDS)/ratio_x8_$(ratio).txt $(RECORDS)/headroom_x8_$(ratio).txt)

$(RECORDS)/voltage_x8_tt.txt:
	$(call record,voltage_x8_tt,x8,$(STUDY) voltage --corner tt --at vring=$(VRING_TT))

$(RECORDS)/voltage_x8_ss_cold_low.txt:
	$(call record,voltage_x8_ss_cold_low,x8,$(STUDY) voltage --corner ss_cold_low --at vring=$(VRING_COLD))

$(RECORDS)/voltage_x8_tt_schematic.txt:
	$(call record,voltage_x8_tt_schematic,x8,$(STUDY) voltage --corner tt --schematic --at vring=$(VRING_17))

$(RECORDS)/current_x8_tt.txt:
	$(call record,current_x8_tt,x8,$(STUDY) current --corner tt --at iring=$(IRING_17))

$(RECORDS)/current_x8_tt_schematic.txt:
	$(call record,current_x8_tt_schematic,x8,$(STUDY) current --corner tt --schematic --at iring=$(IRING_17))

$(RECORDS)/resistive_x8_tt.txt:
	$(call record,resistive_x8_tt,x8,$(STUDY) resistive --corner tt --at vin=$(LEVELS_17))

$(RECORDS)/resistive_x8_tt_schematic.txt:
	$(call record,resistive_x8_tt_schematic,x8,$(STUDY) resistive --corner tt --schematic --at vin=$(LEVELS_17))

$(RECORDS)/ratio_x4_%.txt:
	$(call record,ratio_x4_$*,x4,$(STUDY) vco --corner $(SPEC_CORNERS) --at vin=$(LEVELS_9) $(RATIO_$*))

$(RECORDS)/headroom_x4_%.txt:
	$(call record,headroom_x4_$*,x4,$(STUDY) vco --corner ss_cold_low --at vin=1.0 $(RATIO_$*))

$(RECORDS)/ratio_x8_%.txt:
	$(call record,ratio_x8_$*,x8,$(STUDY) vco --corner $(SPEC_CORNERS) --at vin=$(LEVELS_17) $(RATIO_$*))

$(RECORDS)/headroom_x8_%.txt:
	$(call record,headroom_x8_$*,x8,$(STUDY) vco --corner ss_cold_low --at vin=1.0 $(RATIO_$*))

# the chosen ratio at the crossings, the pair's mismatch and the ring's power-up benches
CHOSEN := 2
CHOSEN_R1 := 531.3
CHOSEN_R2 := 265.7
CROSSINGS := ff_cold_high,ff_hot_high,ff_hot_low,ss_cold_low,ss_low_res,ff_high_res

study-crossings: $(RECORDS)/crossings_x8.txt

study-pair: $(RECORDS)/pair_x8.txt $(RECORDS)/pair_x8_rings.txt

study-powerup: $(RECORDS)/powerup_x8.txt $(RECORDS)/powerup_x8_seeded.txt $(RECORDS)/powerup_x8_seeded_cold.txt

$(RECORDS)/crossings_x8.txt:
	$(call record,crossings_x8,x8,$(STUDY) vco --corner $(CROSSINGS) --at vin=$(LEVELS_17) $(RATIO_$(CHOSEN)))

# the printout gives the spread of the samples, and study/samples.py adds each sample from its log
$(RECORDS)/pair_x8.txt:
	$(call record,pair_x8,x8,$(STUDY) pair --schematic --samples 40)
	python3 study/samples.py build/study/runs/pair_x8 pair >> $@

$(RECORDS)/pair_x8_rings.txt:
	$(call record,pair_x8_rings,x8,$(STUDY) pair --schematic --samples 40 --at mm_res=0)
	python3 study/samples.py build/study/runs/pair_x8_rings pair >> $@

$(RECORDS)/powerup_x8.txt:
	$(call record,powerup_x8,x8,study/powerup.toml powerup --corner tt --samples 4 --at vin=0.6$(comma)1.0 --at tramp=100p$(comma)1n$(comma)10n --at r1=$(CHOSEN_R1) --at r2=$(CHOSEN_R2))
	python3 study/samples.py build/study/runs/powerup_x8 powerup >> $@

$(RECORDS)/powerup_x8_seeded.txt:
	$(call record,powerup_x8_seeded,x8,study/powerup.toml powerup_seeded --corner tt --samples 4 --at vin=0.6$(comma)1.0 --at r1=$(CHOSEN_R1) --at r2=$(CHOSEN_R2))
	python3 study/samples.py build/study/runs/powerup_x8_seeded powerup_seeded >> $@

$(RECORDS)/powerup_x8_seeded_cold.txt:
	$(call record,powerup_x8_seeded_cold,x8,study/powerup.toml powerup_seeded --corner ss_cold_low --at vin=1.0 --at r1=$(CHOSEN_R1) --at r2=$(CHOSEN_R2))
	python3 study/samples.py build/study/runs/powerup_x8_seeded_cold powerup_seeded >> $@

# ratio 2.5 with lower resistors, the alternative to the chosen ratio that meets the span at ss
RATIO_2.5_LOWER := --at s1=1 --at p1=6 --at s2=1 --at p2=15

study-lower: $(RECORDS)/lower_x8_2.5.txt $(RECORDS)/lower_headroom_x8_2.5.txt $(RECORDS)/lower_cold_x8_2.5.txt

$(RECORDS)/lower_x8_2.5.txt:
	$(call record,lower_x8_2.5,x8,$(STUDY) vco --corner $(SPEC_CORNERS) --at vin=$(LEVELS_17) $(RATIO_2.5_LOWER))

$(RECORDS)/lower_headroom_x8_2.5.txt:
	$(call record,lower_headroom_x8_2.5,x8,$(STUDY) vco --corner ss_cold_low --at vin=1.0 $(RATIO_2.5_LOWER))

$(RECORDS)/lower_cold_x8_2.5.txt:
	$(call record,lower_cold_x8_2.5,x8,$(STUDY) vco --corner ss_cold_low --at vin=$(LEVELS_17) $(RATIO_2.5_LOWER))
